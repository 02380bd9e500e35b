about = "random chain case 2 of 8, drawn by python -m arc_effort.draw --seed 5505 --count 8 --prefix rebuild; a test draws it again and fails on any change"
input_slew_ps = 23.8

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 3
wire_ff = 0.1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=1"
fanout = 2
wire_ff = 1.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
side = "A2=1 B2=0 B1=0"
fanout = 2
wire_ff = 1.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "C"
side = "B=1 A=0"
fanout = 4
wire_ff = 0.8

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=1 A=0"
fanout = 3
wire_ff = 0.7
