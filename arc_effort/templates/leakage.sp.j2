* arc-effort leakage bench {{ cell }}
.include "{{ model }}"
.include "{{ netlist }}"
.param vdd={{ vdd }}{% for name in inputs %} level_{{ name.lower() }}=0{% endfor %}

.temp {{ temp }}

* the cell's own supply, every input held at the vector's level by a source of its own, the output open
vvss vss 0 0
vdut vdd_dut 0 {vdd}
{% for name in inputs %}
vinput_{{ name }} input_{{ name }} 0 {{ '{' }}vdd*level_{{ name.lower() }}{{ '}' }}
{% endfor %}
xdut {{ dut_ports }} {{ cell }}

* a DC operating point at the vector, read at the first of two points of a sweep that moves nothing
vdummy dummy 0 0
.save i(vdut) i(vvss) v(out){{ saved }}
.dc vdummy 0 1 1
.meas dc supply_current find i(vdut) at=0
.meas dc ground_current find i(vvss) at=0
.meas dc output_level find v(out) at=0
{% for name in inputs %}
.meas dc input_current_{{ name.lower() }} find i(vinput_{{ name }}) at=0
{% endfor %}
.end
