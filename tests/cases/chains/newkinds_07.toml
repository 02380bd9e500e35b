about = "random chain case 7 of 8, drawn by python -m arc_effort.draw --seed 1515 --count 8 --prefix newkinds --every-state --plain --kinds INVxp33,NAND2xp33,NAND2xp5,AOI21xp33,OAI21xp33,OAI22xp33,XNOR2xp5; a test draws it again and fails on any change"
input_slew_ps = 28.6

[[stage]]
cell = "AOI21xp33_ASAP7_75t_L"
pin = "B"
side = "A2=0 A1=0"
fanout = 3
wire_ff = 1.6

[[stage]]
cell = "OAI22xp33_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=1 B1=0"
fanout = 4
wire_ff = 2.2

[[stage]]
cell = "OAI22xp33_ASAP7_75t_L"
pin = "B2"
side = "A1=1 A2=0 B1=0"
fanout = 4
wire_ff = 2.0

[[stage]]
cell = "AOI21xp33_ASAP7_75t_L"
pin = "A1"
side = "A2=1 B=0"
fanout = 2
wire_ff = 0.0

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "B"
side = "A=1"
fanout = 3
wire_ff = 0.5

[[stage]]
cell = "OAI21xp33_ASAP7_75t_L"
pin = "A1"
side = "A2=0 B=1"
fanout = 4
wire_ff = 0.4

[[stage]]
cell = "XNOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=1"
fanout = 4
wire_ff = 0.5

[[stage]]
cell = "OAI22xp33_ASAP7_75t_L"
pin = "A2"
side = "A1=0 B2=1 B1=0"
fanout = 3
wire_ff = 1.6
