* arc-effort flop {{ kind }} bench {{ cell }}
.include "{{ model }}"
.include "{{ netlist }}"
.param vdd={{ vdd }} cload=0 sclk=20p sd=20p d0=0 qnew=0 t1=100p tf=400p t2=800p t3=2000p td1=600p td2=2000p tbefore=700p tfrom=750p tmid=1000p tforce=1200p tstop=1205p tdfrom=550p tdto=650p maxstep=1p
.temp {{ temp }}

* the cell's own supply; no other cell is in the deck
vvss vss 0 0
vdut vdd_dut 0 {vdd}

* CLK: a rise at t1 that stores the opposite value, a fall at tf, the judged rise at t2 and a fall at t3, each the
* recorded chain edge replayed at the CLK slew with its 50% point at the named time. One source an edge, in
* series, so that a pulse shorter than its edges is cut short as a real one is
{% for source, node, time_name, sign in (("vclk_first", "clk_a 0", "t1", ""), ("vclk_fall", "clk_b clk_a", "tf", "-"), ("vclk_judged", "clk_c clk_b", "t2", ""), ("vclk_last", "clk_source clk_c", "t3", "-")) %}
{{ source }} {{ node }} pwl(0 0{% for time, level in shape %} {{ '{' }}{{ time_name }}+sclk*{{ time }}{{ '}' }} {{ '{' }}{{ sign }}vdd*{{ level }}{{ '}' }}{% endfor %})
{% endfor %}

* D: starts at d0, leaves it at td1 and comes back at td2, the same edge replayed at the D slew
vd_first d_a 0 pwl(0 {vdd*d0}{% for time, level in shape %} {{ '{' }}td1+sd*{{ time }}{{ '}' }} {{ '{' }}vdd*(d0+(1-2*d0)*{{ level }}){{ '}' }}{% endfor %})
vd_back d_source d_a pwl(0 0{% for time, level in shape %} {{ '{' }}td2+sd*{{ time }}{{ '}' }} {{ '{' }}-vdd*(1-2*d0)*{{ level }}{{ '}' }}{% endfor %})

* charge meters and the cell under test
vmeter_clk clk_source clk 0
vmeter_d d_source d 0
xdut {{ dut_ports }} {{ cell }}
cload qn 0 {cload}

{% if kind == "leakage" %}
* with the default current tolerance the states with CLK low crawl for minutes a ns; at 1e-11 A the mean
* supply current of a 200 ns run moves by under 1% against 1e-10 A
.option abstol=1e-11
.save v(qn) i(vdut) i(vvss) i(vmeter_clk) i(vmeter_d)
.tran 0.2p {tstop} 0 {{ max_step }} uic

* mean currents over the quiet window at the end, where every node has settled
.meas tran qn_end find v(qn) at={tforce}
.meas tran quiet_supply avg i(vdut) from={tfrom} to={tforce}
.meas tran quiet_ground avg i(vvss) from={tfrom} to={tforce}
.meas tran quiet_clk avg i(vmeter_clk) from={tfrom} to={tforce}
.meas tran quiet_d avg i(vmeter_d) from={tfrom} to={tforce}
{% else %}
* QN as the crossing measures read it: the cell's QN up to tforce, then the level that the judged edge should
* leave, so that a QN that never takes that level crosses at tforce, a delay past every limit
bread qn_read 0 v = time < tforce ? v(qn) : vdd*qnew

.save v(clk) v(d) v(qn) v(qn_read) i(vdut) i(vmeter_clk) i(vmeter_d)
.tran 0.2p {tstop} 0 {maxstep} uic

.meas tran qn_before find v(qn) at={tbefore}
.meas tran qn_end find v(qn) at={tforce-1p}
.meas tran clk_middle when v(clk)={vdd*{{ in_delay }}} rise=2
.meas tran out_middle when v(qn_read)={vdd*{{ out_delay }}} cross=LAST from={tfrom} to={tstop}
.meas tran out_low when v(qn_read)={vdd*{{ out_low }}} cross=LAST from={tfrom} to={tstop}
.meas tran out_high when v(qn_read)={vdd*{{ out_high }}} cross=LAST from={tfrom} to={tstop}
.meas tran charge_supply integ i(vdut) from={tfrom} to={tmid}
.meas tran charge_supply_late integ i(vdut) from={tmid} to={tforce}
.meas tran charge_clk integ i(vmeter_clk) from={tfrom} to={tmid}
.meas tran charge_clk_late integ i(vmeter_clk) from={tmid} to={tforce}
.meas tran charge_d integ i(vmeter_d) from={tdfrom} to={tdto}
.meas tran charge_d_supply integ i(vdut) from={tdfrom} to={tdto}
{% endif %}
.end
