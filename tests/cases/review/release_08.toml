about = "random chain case 8 of 8, drawn by python -m arc_effort.draw --seed 4404 --count 8 --prefix release; a test draws it again and fails on any change"
input_slew_ps = 30.9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "B"
side = "C=0 A=1"
fanout = 2
wire_ff = 2.2

[[stage]]
cell = "NAND3xp33_ASAP7_75t_L"
pin = "C"
side = "A=1 B=1"
fanout = 2
wire_ff = 1.3

[[stage]]
cell = "NAND3xp33_ASAP7_75t_L"
pin = "B"
side = "A=1 C=1"
fanout = 1
wire_ff = 1.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "A"
side = "B=0 C=1"
fanout = 4
wire_ff = 0.9

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=1"
fanout = 1
wire_ff = 1.6

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B1"
side = "A1=1 A2=0 B2=1"
fanout = 1
wire_ff = 2.4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 1
wire_ff = 1.2

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 4
wire_ff = 2.4
