about = "parity tree slice: XOR stages alternating sense, with an inverter fanning out the result"
input_slew_ps = 25.0

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=0"
fanout = 1
wire_ff = 0.3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
side = "A=1"
fanout = 1
wire_ff = 0.3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
side = "B=1"
fanout = 2
wire_ff = 0.5

[[stage]]
cell = "INVx1_ASAP7_75t_SL"
pin = "A"
fanout = 3
wire_ff = 1.0

[[stage]]
cell = "NAND3xp33_ASAP7_75t_SL"
pin = "C"
side = "A=1 B=1"
fanout = 2
wire_ff = 0.6
