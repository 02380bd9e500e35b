about = "equality comparator slice: XOR compare, NOR2 merge, NAND3 reduce, a slow edge at the input"
input_slew_ps = 60.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=1"
fanout = 1
wire_ff = 0.4

[[stage]]
cell = "NOR2xp33_ASAP7_75t_SL"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.6

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "C"
side = "A=1 B=1"
fanout = 1
wire_ff = 0.4

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 2
wire_ff = 1.2

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
side = "A1=1 B1=0 B2=0"
fanout = 2
wire_ff = 0.8

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 4
wire_ff = 4.0
