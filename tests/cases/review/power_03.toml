about = "random chain case 3 of 8, drawn by python -m arc_effort.draw --seed 6606 --count 8 --prefix power; a test draws it again and fails on any change"
input_slew_ps = 26.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "C"
side = "B=0 A=1"
fanout = 3
wire_ff = 1.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "A"
side = "B=1 C=1"
fanout = 1
wire_ff = 2.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=1 A2=0 B1=1"
fanout = 4
wire_ff = 1.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=1 B1=0"
fanout = 4
wire_ff = 1.9

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 2
wire_ff = 1.6

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=0"
fanout = 4
wire_ff = 0.0

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 2
wire_ff = 0.5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=1"
fanout = 4
wire_ff = 0.8
