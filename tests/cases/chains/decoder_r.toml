about = "address predecode: inverter, NAND3 decode, NOR2 enable, buffered to a word line"
input_slew_ps = 20.0

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 2
wire_ff = 0.3

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "B"
side = "A=1 C=1"
fanout = 1
wire_ff = 0.5

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "A"
side = "B=0"
fanout = 3
wire_ff = 0.2

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 4
wire_ff = 0.8

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 4
wire_ff = 1.5
