about = "random chain case 5 of 8, drawn by python -m arc_effort.draw --seed 1101 --count 8 --prefix drawn; a test draws it again and fails on any change"
input_slew_ps = 32.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=0 A2=0 B2=1"
fanout = 3
wire_ff = 1.7

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "A"
side = "B=0 C=1"
fanout = 1
wire_ff = 0.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=1 A=0"
fanout = 2
wire_ff = 1.0

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 4
wire_ff = 0.9

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "B"
side = "A=0"
fanout = 2
wire_ff = 1.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 0.4
