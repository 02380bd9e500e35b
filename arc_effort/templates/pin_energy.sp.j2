* arc-effort input-energy bench {{ cell }} {{ pin }} {{ side_text }}
.include "{{ model }}"
.include "{{ netlist }}"
.param vdd={{ vdd }} cload={{ cload }} slew={{ slew }} tstart={{ tstart }} half={{ half }} tsecond={{ tsecond }} tstop={{ tstop }}
.temp {{ temp }}

* supplies
vvss vss 0 0
vdut vdd_dut 0 {vdd}

* recorded chain edge, replayed at slew
vstim in 0 pwl(0 0{% for time, level in rise %} {{ '{' }}tstart+slew*{{ time }}{{ '}' }} {{ '{' }}vdd*{{ level }}{{ '}' }}{% endfor %}{% for time, level in fall %} {{ '{' }}tstart+half+slew*{{ time }}{{ '}' }} {{ '{' }}vdd*{{ level }}{{ '}' }}{% endfor %})

* cell under test at a side state where its output holds
xdut {{ dut_ports }} {{ cell }}
{% for name, level in side %}
vside_{{ name }} side_{{ name }} 0 {{ '{' }}vdd*{{ level }}{{ '}' }}
{% endfor %}
cload out 0 {cload}

.save v(in) v(out) i(vdut)
.tran 0.2p {tstop} 0 {{ max_step }}

* the input edge and the supply's charge in each edge's window, and how far the output moves there
{% for edge in edges %}
.meas tran in_first_{{ edge.input }} when v(in)={{ '{' }}vdd*{{ edge.in_first }}{{ '}' }} {{ edge.input }}=1 from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran in_second_{{ edge.input }} when v(in)={{ '{' }}vdd*{{ edge.in_second }}{{ '}' }} {{ edge.input }}=1 from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran input_slew_{{ edge.input }} param='in_second_{{ edge.input }}-in_first_{{ edge.input }}'
.meas tran charge_supply_{{ edge.input }} integ i(vdut) from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran out_high_{{ edge.input }} max v(out) from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran out_low_{{ edge.input }} min v(out) from={{ edge.window_from }} to={{ edge.window_to }}
{% endfor %}
.end
