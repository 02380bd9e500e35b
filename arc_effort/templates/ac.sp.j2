* arc-effort small-signal input capacitance {{ cell }} {{ pin }} {{ side_text }}
.include "{{ model }}"
.include "{{ netlist }}"
.param vdd={{ vdd }} bias=0
.temp {{ temp }}

* supplies and bias
vdut vdd_dut 0 {vdd}
vvss vss 0 0
vinput source 0 dc {bias} ac 1
vmeter source in 0
hsense sense 0 vmeter 1
{% for name, level in side %}
vside_{{ name }} side_{{ name }} 0 {{ '{' }}vdd*{{ level }}{{ '}' }}
{% endfor %}
xdut {{ dut_ports }} {{ cell }}

.save v(sense)
.ac lin 3 {{ frequency / 2 }} {{ frequency * 3 / 2 }}
.meas ac current_imag find vi(sense) at={{ frequency }}
.end
