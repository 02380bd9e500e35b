about = "random chain case 2 of 20, drawn by python -m arc_effort.draw --seed 1313 --count 20 --prefix heavy_family --mixed 7 --heavy --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5; a test draws it again and fails on any change"
input_slew_ps = 35.7

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "A"
side = "B=0 C=1"
fanout = 3
wire_ff = 0.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "A"
side = "B=0 C=1"
fanout = 3
wire_ff = 0.6

[[stage]]
cell = "NAND3xp33_ASAP7_75t_L"
pin = "B"
side = "A=1 C=1"
fanout = 3
wire_ff = 2.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 4
wire_ff = 0.5

[[stage]]
cell = "NAND3xp33_ASAP7_75t_L"
pin = "B"
side = "A=1 C=1"
fanout = 4
wire_ff = 1.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "B=1 A=0"
fanout = 3
wire_ff = 0.2
