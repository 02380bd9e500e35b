about = "random chain case 5 of 8, drawn by python -m arc_effort.draw --seed 5505 --count 8 --prefix rebuild; a test draws it again and fails on any change"
input_slew_ps = 15.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_SL"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 1.7

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 2
wire_ff = 0.5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 2
wire_ff = 1.7

[[stage]]
cell = "NAND3xp33_ASAP7_75t_L"
pin = "A"
side = "B=1 C=1"
fanout = 2
wire_ff = 0.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "C"
side = "B=0 A=1"
fanout = 3
wire_ff = 0.3
