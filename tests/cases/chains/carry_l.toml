about = "carry path of a ripple adder: majority gates with inverting outputs, restored by inverters"
input_slew_ps = 15.0

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "A=1 B=0"
fanout = 1
wire_ff = 0.2

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 2
wire_ff = 0.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "A=0 B=1"
fanout = 1
wire_ff = 0.2

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 2
wire_ff = 0.4

[[stage]]
cell = "MAJIxp5_ASAP7_75t_L"
pin = "C"
side = "A=1 B=0"
fanout = 1
wire_ff = 0.2

[[stage]]
cell = "INVx1_ASAP7_75t_L"
pin = "A"
fanout = 1
wire_ff = 0.0
