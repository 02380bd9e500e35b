about = "a critical path moved to SL where it was slow, with R cells before and after"
input_slew_ps = 20.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_R"
pin = "A"
side = "B=1 C=1"
fanout = 2
wire_ff = 0.4

[[stage]]
cell = "NOR2xp33_ASAP7_75t_SL"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.2

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
side = "A1=0 A2=1 B2=1"
fanout = 1
wire_ff = 0.3

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 3
wire_ff = 0.6

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
side = "B=1 C=0"
fanout = 2
wire_ff = 0.5

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 4
wire_ff = 1.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_L"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.0
