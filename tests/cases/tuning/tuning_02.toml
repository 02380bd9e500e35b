about = "random chain case 2 of 8, drawn by python -m arc_effort.draw --seed 2202 --count 8 --prefix tuning; a test draws it again and fails on any change"
input_slew_ps = 19.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 1
wire_ff = 1.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 1
wire_ff = 2.3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=0 B1=0"
fanout = 4
wire_ff = 1.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
side = "B=1 C=0"
fanout = 3
wire_ff = 2.1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=0 A=1"
fanout = 2
wire_ff = 2.4

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=1"
fanout = 1
wire_ff = 2.1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=1 A=0"
fanout = 2
wire_ff = 0.1
