about = "random chain case 2 of 8, drawn by python -m arc_effort.draw --seed 9909 --count 8 --prefix bare --mixed 3 --light --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 15.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=0 A=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.0
