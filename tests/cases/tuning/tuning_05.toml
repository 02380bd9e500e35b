about = "random chain case 5 of 8, drawn by python -m arc_effort.draw --seed 2202 --count 8 --prefix tuning; a test draws it again and fails on any change"
input_slew_ps = 17.9

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 4
wire_ff = 1.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=1 B1=0"
fanout = 2
wire_ff = 2.4

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=0"
fanout = 3
wire_ff = 1.8

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "B=0 A=1"
fanout = 1
wire_ff = 0.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "A"
side = "B=0 C=1"
fanout = 1
wire_ff = 2.0
