about = "random chain case 6 of 8, drawn by python -m arc_effort.draw --seed 1515 --count 8 --prefix newkinds --every-state --plain --kinds INVxp33,NAND2xp33,NAND2xp5,AOI21xp33,OAI21xp33,OAI22xp33,XNOR2xp5; a test draws it again and fails on any change"
input_slew_ps = 12.1

[[stage]]
cell = "AOI21xp33_ASAP7_75t_SL"
pin = "B"
side = "A2=1 A1=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND2xp33_ASAP7_75t_L"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND2xp5_ASAP7_75t_R"
pin = "B"
side = "A=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI21xp33_ASAP7_75t_L"
pin = "A1"
side = "A2=1 B=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_R"
pin = "B"
side = "A=1"
fanout = 1
wire_ff = 0.0
