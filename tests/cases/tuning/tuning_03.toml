about = "random chain case 3 of 8, drawn by python -m arc_effort.draw --seed 2202 --count 8 --prefix tuning; a test draws it again and fails on any change"
input_slew_ps = 25.3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "A"
side = "B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_L"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_L"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 0.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.0
