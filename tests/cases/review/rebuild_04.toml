about = "random chain case 4 of 8, drawn by python -m arc_effort.draw --seed 5505 --count 8 --prefix rebuild; a test draws it again and fails on any change"
input_slew_ps = 15.8

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=1 A2=0 B1=1"
fanout = 3
wire_ff = 0.9

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 4
wire_ff = 2.4

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "C"
side = "A=1 B=1"
fanout = 3
wire_ff = 0.7

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=1"
fanout = 3
wire_ff = 2.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "B"
side = "A=1 C=1"
fanout = 2
wire_ff = 0.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 1
wire_ff = 0.6

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
side = "B=0 C=1"
fanout = 1
wire_ff = 2.1
