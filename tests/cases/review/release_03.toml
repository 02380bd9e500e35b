about = "random chain case 3 of 8, drawn by python -m arc_effort.draw --seed 4404 --count 8 --prefix release; a test draws it again and fails on any change"
input_slew_ps = 31.9

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "A1"
side = "A2=1 B2=1 B1=0"
fanout = 1
wire_ff = 0.6

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "B"
side = "C=0 A=1"
fanout = 1
wire_ff = 0.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 1
wire_ff = 1.8

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=1"
fanout = 1
wire_ff = 1.1

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 4
wire_ff = 1.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "B=1 A=0"
fanout = 4
wire_ff = 0.4
