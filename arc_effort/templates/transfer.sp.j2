* arc-effort dc transfer {{ cell }} {{ pin }} {{ side_text }}
.include "{{ model }}"
.include "{{ netlist }}"
.param vdd={{ vdd }}
.temp {{ temp }}

* supplies and sweep source
vvdd vdd 0 {vdd}
vvss vss 0 0
vinput in 0 0
{% for name, level in side %}
vside_{{ name }} side_{{ name }} 0 {{ '{' }}vdd*{{ level }}{{ '}' }}
{% endfor %}
xdut {{ dut_ports }} {{ cell }}

.save v(out)
.dc vinput 0 {{ sweep_end }} {{ step }}

* output at every sweep point
{% for index, level in points %}
.meas dc out_{{ index }} find v(out) at={{ level }}
{% endfor %}
.end
