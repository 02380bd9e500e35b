about = "random chain case 3 of 20, drawn by python -m arc_effort.draw --seed 1313 --count 20 --prefix heavy_family --mixed 7 --heavy --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 10.9

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 3
wire_ff = 1.2

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 4
wire_ff = 0.1

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "A"
side = "B=1 C=1"
fanout = 4
wire_ff = 1.8

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=0 A=1"
fanout = 4
wire_ff = 2.5

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "B"
side = "A=1 C=1"
fanout = 4
wire_ff = 0.3
