about = "random chain case 8 of 8, drawn by python -m arc_effort.draw --seed 3303 --count 8 --prefix review; a test draws it again and fails on any change"
input_slew_ps = 18.2

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 3
wire_ff = 2.3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=1"
fanout = 4
wire_ff = 0.9

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=0 A2=0 B1=1"
fanout = 1
wire_ff = 2.2

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 4
wire_ff = 0.5

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.5
