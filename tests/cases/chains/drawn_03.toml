about = "random chain case 3 of 8, drawn by python -m arc_effort.draw --seed 1101 --count 8 --prefix drawn; a test draws it again and fails on any change"
input_slew_ps = 27.4

[[stage]]
cell = "NOR2xp33_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "B"
side = "C=0 A=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
side = "A2=1 B2=0 B1=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "A"
side = "B=1 C=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "A"
side = "B=0 C=1"
fanout = 1
wire_ff = 0.0
