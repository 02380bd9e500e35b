about = "random chain case 5 of 8, drawn by python -m arc_effort.draw --seed 4404 --count 8 --prefix release; a test draws it again and fails on any change"
input_slew_ps = 34.5

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 2
wire_ff = 0.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=0 A2=0 B2=1"
fanout = 1
wire_ff = 1.8

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 3
wire_ff = 0.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "A1"
side = "A2=1 B2=0 B1=1"
fanout = 2
wire_ff = 1.5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=1"
fanout = 3
wire_ff = 2.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=1 A=0"
fanout = 3
wire_ff = 2.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
side = "A2=1 B2=0 B1=0"
fanout = 1
wire_ff = 2.1
