about = "random chain case 2 of 8, drawn by python -m arc_effort.draw --seed 1515 --count 8 --prefix newkinds --every-state --plain --kinds INVxp33,NAND2xp33,NAND2xp5,AOI21xp33,OAI21xp33,OAI22xp33,XNOR2xp5; a test draws it again and fails on any change"
input_slew_ps = 10.9

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 1.6

[[stage]]
cell = "OAI22xp33_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=1 B1=0"
fanout = 1
wire_ff = 2.0

[[stage]]
cell = "OAI22xp33_ASAP7_75t_R"
pin = "B1"
side = "A1=1 A2=0 B2=0"
fanout = 1
wire_ff = 1.9

[[stage]]
cell = "INVxp33_ASAP7_75t_SL"
pin = "A"
fanout = 3
wire_ff = 0.7

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=1"
fanout = 2
wire_ff = 1.6

[[stage]]
cell = "OAI21xp33_ASAP7_75t_L"
pin = "B"
side = "A1=1 A2=1"
fanout = 2
wire_ff = 1.1

[[stage]]
cell = "OAI22xp33_ASAP7_75t_L"
pin = "A2"
side = "A1=0 B2=0 B1=1"
fanout = 1
wire_ff = 0.9
