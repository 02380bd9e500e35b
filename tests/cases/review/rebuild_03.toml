about = "random chain case 3 of 8, drawn by python -m arc_effort.draw --seed 5505 --count 8 --prefix rebuild; a test draws it again and fails on any change"
input_slew_ps = 16.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "A2"
side = "A1=1 B2=1 B1=0"
fanout = 3
wire_ff = 1.6

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "B"
side = "C=0 A=1"
fanout = 1
wire_ff = 0.3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=1"
fanout = 4
wire_ff = 0.0

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 3
wire_ff = 2.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "A1"
side = "A2=1 B2=1 B1=0"
fanout = 3
wire_ff = 2.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "B=0 A=1"
fanout = 1
wire_ff = 1.1
