about = "random chain case 1 of 8, drawn by python -m arc_effort.draw --seed 1515 --count 8 --prefix newkinds --every-state --plain --kinds INVxp33,NAND2xp33,NAND2xp5,AOI21xp33,OAI21xp33,OAI22xp33,XNOR2xp5; a test draws it again and fails on any change"
input_slew_ps = 24.7

[[stage]]
cell = "AOI21xp33_ASAP7_75t_R"
pin = "A2"
side = "A1=1 B=0"
fanout = 3
wire_ff = 1.8

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 1.7

[[stage]]
cell = "AOI21xp33_ASAP7_75t_R"
pin = "B"
side = "A2=0 A1=1"
fanout = 4
wire_ff = 0.3

[[stage]]
cell = "OAI21xp33_ASAP7_75t_R"
pin = "B"
side = "A1=1 A2=1"
fanout = 4
wire_ff = 0.0

[[stage]]
cell = "INVxp33_ASAP7_75t_R"
pin = "A"
fanout = 4
wire_ff = 2.3
