about = "random chain case 10 of 20, drawn by python -m arc_effort.draw --seed 1313 --count 20 --prefix heavy_family --mixed 7 --heavy --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 32.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
side = "B=0 A=1"
fanout = 3
wire_ff = 2.4

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=1"
fanout = 3
wire_ff = 0.8

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 4
wire_ff = 1.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 4
wire_ff = 0.5

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=0 A=1"
fanout = 4
wire_ff = 1.1

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 0.4

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "C"
side = "A=1 B=1"
fanout = 3
wire_ff = 2.0
