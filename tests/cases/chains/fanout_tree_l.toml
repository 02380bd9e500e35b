about = "an enable net buffered to 64 loads: inverters at fanout 4 with growing wire"
input_slew_ps = 10.0

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 4
wire_ff = 0.5

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 4
wire_ff = 1.0

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 4
wire_ff = 2.0

[[stage]]
cell = "NOR2xp33_ASAP7_75t_L"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.2

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 4
wire_ff = 3.0
