about = "random chain case 6 of 8, drawn by python -m arc_effort.draw --seed 6606 --count 8 --prefix power; a test draws it again and fails on any change"
input_slew_ps = 18.5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 1.5

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 4
wire_ff = 1.7

[[stage]]
cell = "NOR2xp33_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 0.3

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 1
wire_ff = 1.6

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 4
wire_ff = 0.2

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
side = "A2=1 B2=0 B1=0"
fanout = 2
wire_ff = 2.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 2
wire_ff = 2.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=1"
fanout = 3
wire_ff = 0.3
