about = "random chain case 4 of 8, drawn by python -m arc_effort.draw --seed 3303 --count 8 --prefix review; a test draws it again and fails on any change"
input_slew_ps = 24.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=0 A2=0 B1=1"
fanout = 3
wire_ff = 2.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=0 B1=1"
fanout = 3
wire_ff = 1.8

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=0 A=1"
fanout = 4
wire_ff = 1.3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 1.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
side = "B=0 A=1"
fanout = 2
wire_ff = 1.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=1 A2=0 B1=1"
fanout = 1
wire_ff = 0.1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
side = "B=1 A=0"
fanout = 1
wire_ff = 2.2
