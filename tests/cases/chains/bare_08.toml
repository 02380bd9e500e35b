about = "random chain case 8 of 8, drawn by python -m arc_effort.draw --seed 9909 --count 8 --prefix bare --mixed 3 --light --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 12.8

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=1 A=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=1 B1=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=0 B1=1"
fanout = 1
wire_ff = 0.0
