about = "random chain case 2 of 8, drawn by python -m arc_effort.draw --seed 1101 --count 8 --prefix drawn; a test draws it again and fails on any change"
input_slew_ps = 28.8

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=1 A=0"
fanout = 2
wire_ff = 1.9

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
side = "A2=1 B2=1 B1=0"
fanout = 2
wire_ff = 1.9

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 4
wire_ff = 2.1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=1"
fanout = 3
wire_ff = 0.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=0 A=1"
fanout = 1
wire_ff = 0.2

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 4
wire_ff = 0.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=0 A2=0 B2=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 2.4
