about = "random chain case 15 of 20, drawn by python -m arc_effort.draw --seed 1212 --count 20 --prefix light_family --mixed 7 --light --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 28.2

[[stage]]
cell = "NOR2xp33_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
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

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.0
