* arc-effort {{ kind }} bench {{ cell }} {{ pin }} {{ side_text }} h={{ h }}
.include "{{ model }}"
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.param vdd={{ vdd }} cload={{ cload }} slew={{ slew }} tstart={{ tstart }} half={{ half }} tsecond={{ tsecond }} tstop={{ tstop }}
.temp {{ temp }}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vdut vdd_dut 0 {vdd}

{% if drive == "chain" %}
* shaping chain
vstim s0 0 pulse(0 {vdd} {tstart} 10p 10p {half-10p} {2*half})
xs1 vss vdd s0 s1 {{ inverter }}
xs2 vss vdd s1 s2 {{ inverter }}
xs3 vss vdd s2 s3 {{ inverter }}
xs4 vss vdd s3 s4 {{ inverter }}
{% else %}
* recorded chain edge, replayed at slew
vstim s4 0 pwl(0 0{% for time, level in rise %} {{ '{' }}tstart+slew*{{ time }}{{ '}' }} {{ '{' }}vdd*{{ level }}{{ '}' }}{% endfor %}{% for time, level in fall %} {{ '{' }}tstart+half+slew*{{ time }}{{ '}' }} {{ '{' }}vdd*{{ level }}{{ '}' }}{% endfor %})
{% endif %}

* charge meter and cell under test
vmeter s4 in 0
xdut {{ dut_ports }} {{ cell }}
{% for name, level in side %}
vside_{{ name }} side_{{ name }} 0 {{ '{' }}vdd*{{ level }}{{ '}' }}
{% endfor %}

{% if h %}
* gate load behind its own charge meter, each copy driving one more
vload out loads 0
{% for index in range(h) %}
xload{{ index }} {{ load_ports[index] }} {{ cell }}
xfar{{ index }} {{ far_ports[index] }} {{ cell }}
{% endfor %}
{% endif %}
cload out 0 {cload}

* some gate-load decks find no operating point unless the logic levels at the start are given
.nodeset{% for node, level in start_levels %} v({{ node }})={{ '{' }}vdd*{{ level }}{{ '}' }}{% endfor %}


.save v(in) v(out) i(vmeter) i(vdut){{ " i(vload)" if h else "" }}
.tran 0.2p {tstop} 0 {{ max_step }}

* measurements
* a fast input can pull the output through a threshold and back before its own edge, so each
* level is read at the output's last crossing inside the edge's own window, which is the edge itself
{% for edge in edges %}
.meas tran in_first_{{ edge.output }} when v(in)={{ '{' }}vdd*{{ edge.in_first }}{{ '}' }} {{ edge.input }}=1 from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran in_second_{{ edge.output }} when v(in)={{ '{' }}vdd*{{ edge.in_second }}{{ '}' }} {{ edge.input }}=1 from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran in_middle_{{ edge.output }} when v(in)={{ '{' }}vdd*{{ edge.in_delay }}{{ '}' }} {{ edge.input }}=1 from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran out_middle_{{ edge.output }} when v(out)={{ '{' }}vdd*{{ edge.out_delay }}{{ '}' }} {{ edge.output }}=LAST from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran out_first_{{ edge.output }} when v(out)={{ '{' }}vdd*{{ edge.out_first }}{{ '}' }} {{ edge.output }}=LAST from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran out_second_{{ edge.output }} when v(out)={{ '{' }}vdd*{{ edge.out_second }}{{ '}' }} {{ edge.output }}=LAST from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran input_slew_{{ edge.output }} param='in_second_{{ edge.output }}-in_first_{{ edge.output }}'
.meas tran delay_{{ edge.output }} param='out_middle_{{ edge.output }}-in_middle_{{ edge.output }}'
.meas tran slew_{{ edge.output }} param='out_second_{{ edge.output }}-out_first_{{ edge.output }}'
.meas tran charge_pin_{{ edge.input }} integ i(vmeter) from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran charge_supply_{{ edge.output }} integ i(vdut) from={{ edge.window_from }} to={{ edge.window_to }}
.meas tran settled_{{ edge.output }} find v(out) at={{ edge.window_to }}
{% if h %}
.meas tran charge_load_{{ edge.output }} integ i(vload) from={{ edge.window_from }} to={{ edge.window_to }}
{% endif %}
{% endfor %}
{% for rising, falling in levels %}
.meas tran edge_rise_{{ loop.index0 }} when v(in)={{ '{' }}vdd*{{ rising }}{{ '}' }} rise=1
.meas tran edge_fall_{{ loop.index0 }} when v(in)={{ '{' }}vdd*{{ falling }}{{ '}' }} fall=1
{% endfor %}
.end
