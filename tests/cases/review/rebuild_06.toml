about = "random chain case 6 of 8, drawn by python -m arc_effort.draw --seed 5505 --count 8 --prefix rebuild; a test draws it again and fails on any change"
input_slew_ps = 40.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=1"
fanout = 2
wire_ff = 1.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=0 B1=1"
fanout = 4
wire_ff = 0.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 0.3

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "B"
side = "A=1 C=1"
fanout = 3
wire_ff = 2.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 1
wire_ff = 1.6

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 0.7
