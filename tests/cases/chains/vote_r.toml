about = "triple-redundant vote: majority gates with no side state named, so the calculator picks the slowest"
input_slew_ps = 20.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
fanout = 2
wire_ff = 0.3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
fanout = 1
wire_ff = 0.3

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 3
wire_ff = 0.5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_R"
pin = "A"
fanout = 1
wire_ff = 0.2

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 4
wire_ff = 2.5
