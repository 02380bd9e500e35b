about = "random chain case 1 of 8, drawn by python -m arc_effort.draw --seed 4404 --count 8 --prefix release; a test draws it again and fails on any change"
input_slew_ps = 11.7

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
side = "A1=1 A2=0 B1=1"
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
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
side = "A1=1 B2=0 B1=1"
fanout = 1
wire_ff = 0.0
