about = "random chain case 1 of 8, drawn by python -m arc_effort.draw --seed 5505 --count 8 --prefix rebuild; a test draws it again and fails on any change"
input_slew_ps = 28.9

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 3
wire_ff = 2.1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
side = "B=1 C=0"
fanout = 2
wire_ff = 1.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=1 A=0"
fanout = 1
wire_ff = 2.2

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "C"
side = "A=1 B=1"
fanout = 2
wire_ff = 2.3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=1 A=0"
fanout = 3
wire_ff = 2.3
