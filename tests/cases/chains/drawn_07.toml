about = "random chain case 7 of 8, drawn by python -m arc_effort.draw --seed 1101 --count 8 --prefix drawn; a test draws it again and fails on any change"
input_slew_ps = 12.8

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "B"
side = "A=1 C=1"
fanout = 1
wire_ff = 1.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.5

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 4
wire_ff = 1.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
side = "B=0 A=1"
fanout = 4
wire_ff = 1.7

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "C"
side = "A=1 B=1"
fanout = 3
wire_ff = 2.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 3
wire_ff = 1.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 2
wire_ff = 1.9

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 3
wire_ff = 1.7
