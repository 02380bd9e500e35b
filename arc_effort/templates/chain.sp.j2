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

* measurements, each node at its last crossing of a level inside the window of its input edge, as in
* the delay bench
{% for item in crossings %}
.meas tran {{ item.name }} when v(n{{ item.node }})={{ '{' }}vdd*{{ item.level }}{{ '}' }} {{ item.edge }}=LAST from={{ item.from }} to={{ item.to }}
{% endfor %}
{% for name, later, earlier in measures %}
.meas tran {{ name }} param='{{ later }}-{{ earlier }}'
{% endfor %}
.meas tran settled_end find v(n{{ stages|length }}) at={tstop-0.5p}
.end
