about = "random chain case 6 of 8, drawn by python -m arc_effort.draw --seed 2202 --count 8 --prefix tuning; a test draws it again and fails on any change"
input_slew_ps = 21.1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=1 A=0"
fanout = 3
wire_ff = 0.1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "A"
side = "B=1 C=0"
fanout = 1
wire_ff = 1.9

[[stage]]
cell = "NOR2xp33_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 1.6

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=0 A=1"
fanout = 4
wire_ff = 1.2

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 4
wire_ff = 1.7

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.8
