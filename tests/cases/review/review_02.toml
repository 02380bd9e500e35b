about = "random chain case 2 of 8, drawn by python -m arc_effort.draw --seed 3303 --count 8 --prefix review; a test draws it again and fails on any change"
input_slew_ps = 10.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "B=0 A=1"
fanout = 4
wire_ff = 0.9

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 2
wire_ff = 0.5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 3
wire_ff = 2.1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 4
wire_ff = 0.1

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 1.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 3
wire_ff = 1.8

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 4
wire_ff = 0.8
