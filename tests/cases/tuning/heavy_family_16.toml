about = "random chain case 16 of 20, drawn by python -m arc_effort.draw --seed 1313 --count 20 --prefix heavy_family --mixed 7 --heavy --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 15.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=0 B1=0"
fanout = 4
wire_ff = 1.6

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=1 A=0"
fanout = 4
wire_ff = 0.5

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 3
wire_ff = 0.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=1 A=0"
fanout = 4
wire_ff = 0.2

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
side = "B=1"
fanout = 3
wire_ff = 0.3

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 4
wire_ff = 0.8
