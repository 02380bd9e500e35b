* arc-effort ring oscillator {{ cell }} {{ pin }} {{ side_text }} stages={{ stages }}
.include "{{ model }}"
.include "{{ netlist }}"
.param vdd={{ vdd }} tstop={{ tstop }}
.temp {{ temp }}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
{% for name, level in side %}
vside_{{ name }} side_{{ name }} 0 {{ '{' }}vdd*{{ level }}{{ '}' }}
{% endfor %}

* stages, each driving only the next stage's pin
{% for index in range(stages) %}
xstage{{ index }} {{ stage_ports[index] }} {{ cell }}
{% endfor %}

* start-up
.ic v(n0)=0

.save v(n0) v(n1)
.tran 0.2p {tstop} 0 {{ max_step }}

* measurements after start-up
.meas tran period trig v(n0) val={{ '{' }}vdd*{{ middle }}{{ '}' }} rise={{ first_cycle }} targ v(n0) val={{ '{' }}vdd*{{ middle }}{{ '}' }} rise={{ last_cycle }}
.meas tran swing_high max v(n0) from={{ '{' }}{{ settle_fraction }}*tstop{{ '}' }} to={tstop}
.meas tran swing_low min v(n0) from={{ '{' }}{{ settle_fraction }}*tstop{{ '}' }} to={tstop}
{% for edge in edges %}
.meas tran delay_{{ edge.output }} trig v(n0) val={{ '{' }}vdd*{{ edge.in_delay }}{{ '}' }} {{ edge.input }}={{ first_cycle }} targ v(n1) val={{ '{' }}vdd*{{ edge.out_delay }}{{ '}' }} {{ edge.output }}={{ first_cycle }}
.meas tran input_slew_{{ edge.output }} trig v(n0) val={{ '{' }}vdd*{{ edge.in_first }}{{ '}' }} {{ edge.input }}={{ first_cycle }} targ v(n0) val={{ '{' }}vdd*{{ edge.in_second }}{{ '}' }} {{ edge.input }}={{ first_cycle }}
.meas tran slew_{{ edge.output }} trig v(n1) val={{ '{' }}vdd*{{ edge.out_first }}{{ '}' }} {{ edge.output }}={{ first_cycle }} targ v(n1) val={{ '{' }}vdd*{{ edge.out_second }}{{ '}' }} {{ edge.output }}={{ first_cycle }}
{% endfor %}
.end
