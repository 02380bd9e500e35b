about = "random chain case 2 of 8, drawn by python -m arc_effort.draw --seed 6606 --count 8 --prefix power; a test draws it again and fails on any change"
input_slew_ps = 19.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
side = "C=1 A=0"
fanout = 4
wire_ff = 0.9

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "B"
side = "A=1 C=1"
fanout = 3
wire_ff = 1.9

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "B"
side = "A=1 C=1"
fanout = 2
wire_ff = 1.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 1
wire_ff = 1.3

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 1.6

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 3
wire_ff = 1.2

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B1"
side = "A1=0 A2=0 B2=1"
fanout = 3
wire_ff = 2.1
