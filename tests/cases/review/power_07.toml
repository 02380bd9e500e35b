about = "random chain case 7 of 8, drawn by python -m arc_effort.draw --seed 6606 --count 8 --prefix power; a test draws it again and fails on any change"
input_slew_ps = 13.3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 1
wire_ff = 1.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 3
wire_ff = 0.4

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "B"
side = "A=0"
fanout = 2
wire_ff = 1.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=0 B1=1"
fanout = 2
wire_ff = 0.9

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 3
wire_ff = 2.3

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 2
wire_ff = 1.8
