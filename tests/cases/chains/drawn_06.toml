about = "random chain case 6 of 8, drawn by python -m arc_effort.draw --seed 1101 --count 8 --prefix drawn; a test draws it again and fails on any change"
input_slew_ps = 10.2

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 2
wire_ff = 1.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=0 B1=1"
fanout = 4
wire_ff = 1.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "A"
side = "B=0 C=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 2
wire_ff = 0.9

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=1"
fanout = 4
wire_ff = 1.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=1 A2=0 B1=1"
fanout = 4
wire_ff = 0.3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "B=1 A=0"
fanout = 2
wire_ff = 2.2

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0
