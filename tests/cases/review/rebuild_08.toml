about = "random chain case 8 of 8, drawn by python -m arc_effort.draw --seed 5505 --count 8 --prefix rebuild; a test draws it again and fails on any change"
input_slew_ps = 20.7

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
side = "B=1 A=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "B"
side = "A=1 C=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_SL"
pin = "B"
side = "C=0 A=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 1
wire_ff = 0.0
