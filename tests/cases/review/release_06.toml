about = "random chain case 6 of 8, drawn by python -m arc_effort.draw --seed 4404 --count 8 --prefix release; a test draws it again and fails on any change"
input_slew_ps = 10.5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 1.8

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "B"
side = "A=1 C=1"
fanout = 1
wire_ff = 2.2

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 3
wire_ff = 1.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=1 B1=0"
fanout = 4
wire_ff = 0.3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 2
wire_ff = 2.1
