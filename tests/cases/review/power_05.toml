about = "random chain case 5 of 8, drawn by python -m arc_effort.draw --seed 6606 --count 8 --prefix power; a test draws it again and fails on any change"
input_slew_ps = 15.5

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "A"
side = "B=1 C=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
side = "A2=1 B2=0 B1=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "AOI22xp5_ASAP7_75t_L"
pin = "B2"
side = "A1=1 A2=0 B1=1"
fanout = 1
wire_ff = 0.0
