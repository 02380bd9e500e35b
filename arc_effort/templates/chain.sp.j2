* arc-effort chain bench {{ name }}
.include "{{ model }}"
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.param vdd={{ vdd }} slew={{ slew }} tstart={{ tstart }} half={{ half }} tstop={{ tstop }}
.temp {{ temp }}

* supplies and side levels
vvdd vdd 0 {vdd}
vvss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* recorded chain edge, replayed at the chain's input slew
vstim n0 0 pwl(0 0{% for time, level in rise %} {{ '{' }}tstart+slew*{{ time }}{{ '}' }} {{ '{' }}vdd*{{ level }}{{ '}' }}{% endfor %}{% for time, level in fall %} {{ '{' }}tstart+half+slew*{{ time }}{{ '}' }} {{ '{' }}vdd*{{ level }}{{ '}' }}{% endfor %})

* stages with their fanout copies, each copy driving one more, and wires
{% for stage in stages %}
xstage{{ stage.number }} {{ stage.ports }} {{ stage.cell }}
{% for copy in stage.copies %}
xcopy{{ stage.number }}_{{ copy.number }} {{ copy.ports }} {{ copy.cell }}
xfar{{ stage.number }}_{{ copy.number }} {{ copy.far_ports }} {{ copy.cell }}
{% endfor %}
cwire{{ stage.number }} n{{ stage.number }} 0 {{ stage.wire }}f
{% endfor %}

.nodeset{% for node, level in start_levels %} v({{ node }})={{ '{' }}vdd*{{ level }}{{ '}' }}{% endfor %}

.save{% for index in range(stages|length + 1) %} v(n{{ index }}){% endfor %}

.tran 0.2p {tstop} 0 {{ max_step }}

* measurements
{% for item in measures %}
.meas tran {{ item.name }} trig v(n{{ item.start }}) val={{ '{' }}vdd*{{ item.start_level }}{{ '}' }} {{ item.start_edge }}=1 targ v(n{{ item.end }}) val={{ '{' }}vdd*{{ item.end_level }}{{ '}' }} {{ item.end_edge }}=1
{% endfor %}
.meas tran settled_end find v(n{{ stages|length }}) at={tstop-0.5p}
.end
