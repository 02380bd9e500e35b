about = "random chain case 3 of 8, drawn by python -m arc_effort.draw --seed 9909 --count 8 --prefix bare --mixed 3 --light --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 27.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=0 A=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=0 A2=0 B2=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=1 A2=0 B1=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 0.0
