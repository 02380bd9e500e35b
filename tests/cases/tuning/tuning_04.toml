about = "random chain case 4 of 8, drawn by python -m arc_effort.draw --seed 2202 --count 8 --prefix tuning; a test draws it again and fails on any change"
input_slew_ps = 29.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 1
wire_ff = 1.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=0 B1=1"
fanout = 3
wire_ff = 2.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "C"
side = "B=1 A=0"
fanout = 1
wire_ff = 0.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 1
wire_ff = 1.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 4
wire_ff = 0.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=0 A2=0 B2=1"
fanout = 4
wire_ff = 0.3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 3
wire_ff = 2.0
