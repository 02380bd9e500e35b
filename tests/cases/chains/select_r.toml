about = "mux select path: AOI22 selects, NOR2 combines, inverters restore and drive"
input_slew_ps = 30.0

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 2
wire_ff = 0.5

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "A1"
side = "A2=1 B1=0 B2=1"
fanout = 1
wire_ff = 0.3

[[stage]]
cell = "NOR2xp33_ASAP7_75t_R"
pin = "B"
side = "A=0"
fanout = 1
wire_ff = 0.3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_R"
pin = "B2"
side = "A1=0 A2=1 B1=1"
fanout = 2
wire_ff = 0.4

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 4
wire_ff = 2.0

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
fanout = 3
wire_ff = 3.0
