about = "random chain case 7 of 8, drawn by python -m arc_effort.draw --seed 4404 --count 8 --prefix release; a test draws it again and fails on any change"
input_slew_ps = 40.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "C"
side = "B=0 A=1"
fanout = 1
wire_ff = 1.9

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 0.3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=1 A=0"
fanout = 4
wire_ff = 0.2

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=0 A=1"
fanout = 2
wire_ff = 1.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 1.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
side = "A2=1 B2=0 B1=1"
fanout = 4
wire_ff = 0.4
