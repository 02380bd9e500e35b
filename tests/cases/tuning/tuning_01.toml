about = "random chain case 1 of 8, drawn by python -m arc_effort.draw --seed 2202 --count 8 --prefix tuning; a test draws it again and fails on any change"
input_slew_ps = 31.9

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 3
wire_ff = 0.7

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 3
wire_ff = 2.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 1
wire_ff = 0.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 3
wire_ff = 1.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=1 B1=0"
fanout = 3
wire_ff = 1.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
side = "A1=1 A2=0 B1=1"
fanout = 4
wire_ff = 1.5
