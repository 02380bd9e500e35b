about = "random chain case 4 of 8, drawn by python -m arc_effort.draw --seed 1101 --count 8 --prefix drawn; a test draws it again and fails on any change"
input_slew_ps = 21.2

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 3
wire_ff = 1.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 2.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=1 B1=0"
fanout = 1
wire_ff = 2.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "C"
side = "B=1 A=0"
fanout = 1
wire_ff = 1.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B2=0 B1=1"
fanout = 1
wire_ff = 0.7
