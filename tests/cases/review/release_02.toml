about = "random chain case 2 of 8, drawn by python -m arc_effort.draw --seed 4404 --count 8 --prefix release; a test draws it again and fails on any change"
input_slew_ps = 17.9

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=0"
fanout = 4
wire_ff = 1.9

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 2.2

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "B"
side = "A=0"
fanout = 2
wire_ff = 1.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "A"
side = "B=1 C=0"
fanout = 4
wire_ff = 2.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 2
wire_ff = 1.9
