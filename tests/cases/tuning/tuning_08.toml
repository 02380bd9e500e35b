about = "random chain case 8 of 8, drawn by python -m arc_effort.draw --seed 2202 --count 8 --prefix tuning; a test draws it again and fails on any change"
input_slew_ps = 20.9

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=0"
fanout = 4
wire_ff = 1.4

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 3
wire_ff = 1.3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=0 B1=1"
fanout = 2
wire_ff = 2.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=1 B1=0"
fanout = 3
wire_ff = 0.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
side = "B=1 A=0"
fanout = 2
wire_ff = 0.0
