about = "random chain case 7 of 8, drawn by python -m arc_effort.draw --seed 5505 --count 8 --prefix rebuild; a test draws it again and fails on any change"
input_slew_ps = 36.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=0 A2=0 B2=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=0 A2=0 B1=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 1
wire_ff = 0.0
