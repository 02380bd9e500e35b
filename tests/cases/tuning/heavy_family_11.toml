about = "random chain case 11 of 20, drawn by python -m arc_effort.draw --seed 1313 --count 20 --prefix heavy_family --mixed 7 --heavy --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 12.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 4
wire_ff = 0.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 4
wire_ff = 1.5

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=0 A=1"
fanout = 4
wire_ff = 1.5

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
side = "B=1 A=0"
fanout = 4
wire_ff = 0.5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=1"
fanout = 4
wire_ff = 2.4
