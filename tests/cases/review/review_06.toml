about = "random chain case 6 of 8, drawn by python -m arc_effort.draw --seed 3303 --count 8 --prefix review; a test draws it again and fails on any change"
input_slew_ps = 20.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "C"
side = "B=0 A=1"
fanout = 4
wire_ff = 1.3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
side = "A1=1 B2=1 B1=0"
fanout = 1
wire_ff = 0.8

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 3
wire_ff = 0.8

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
side = "A2=1 B2=0 B1=0"
fanout = 4
wire_ff = 0.1

[[stage]]
cell = "NOR2xp33_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 1.6
