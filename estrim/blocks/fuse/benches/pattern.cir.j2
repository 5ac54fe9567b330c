* estrim fuse read-pattern bench at {{ fc.name }}: {{ patterns|length }} patterns, one 8-bit read path each.
* Ideal sources only here: the supply ramp, fsrc tied to vss, program gates off, ammeters.
* Links at their band edges: intact {{ '%.4g' % r_intact }} Ohm (top of the intact band), blown {{ '%.4g' % r_blown }} Ohm (bottom of the blown band).
.temp {{ fc.temp }}
{{ fc.lib_lines() }}
{{ fuse }}
vdd vr 0 pwl(0 0 {{ fc.t_ramp }} {{ fc.vdd }})
vss vss 0 dc 0
vfs fsrc 0 dc 0
vpg pg 0 dc 0
{% for k in range(patterns|length) %}
* pattern {{ k }}: 0x{{ '%02X' % patterns[k] }}
vm{{ k }} vr vdd{{ k }} dc 0
x{{ k }} vdd{{ k }} vss fsrc {% for i in range(8) %}pg {% endfor %}{% for i in range(8) %}f{{ k }}_{{ i }} {% endfor %}done{{ k }} estrim_fuse8_{{ k }}
{% endfor %}
.control
option reltol=1e-3
* 1 TOhm from every node to ground: the POR diode string's internal node has no DC path at a few
* hundred mV of supply and stalls the time step; 3.6 pA per node changes no figure measured here
option rshunt=1e12
tran {{ tstep }} {{ t_end }} 0 {{ tmax }}
{% for k in range(patterns|length) %}
meas tran tpor{{ k }} when v(x{{ k }}.por)={{ fc.vdd / 2 }} rise=1
meas tran tdone{{ k }} when v(done{{ k }})={{ fc.vdd / 2 }} rise=1
echo "@@ tpor{{ k }} $&tpor{{ k }}"
echo "@@ tdone{{ k }} $&tdone{{ k }}"
meas tran q{{ k }} integ i(vm{{ k }}) from=tpor{{ k }} to=tdone{{ k }}
echo "@@ q{{ k }} $&q{{ k }}"
meas tran iend{{ k }} avg i(vm{{ k }}) from={{ t_end - 1e-6 }} to={{ t_end }}
echo "@@ iend{{ k }} $&iend{{ k }}"
{% for i in range(8) %}
meas tran b{{ k }}_{{ i }} find v(f{{ k }}_{{ i }}) at={{ t_end - 10e-9 }}
echo "@@ b{{ k }}_{{ i }} $&b{{ k }}_{{ i }}"
{% endfor %}
{% endfor %}
* sense differential at the decision (lat rising), signed so that positive is the right
* side, for the patterns 0x55 and 0xAA (every bit in both states)
{% for k in margin_patterns %}
{% for i in range(8) %}
let dvn{{ k }}_{{ i }} = {{ '' if (patterns[k] // 2 ** i) % 2 else '-' }}(v(x{{ k }}.xb{{ i }}.fz) - v(x{{ k }}.xb{{ i }}.ref))
meas tran dv{{ k }}_{{ i }} find dvn{{ k }}_{{ i }} when v(x{{ k }}.lat)={{ fc.vdd / 2 }} rise=1
echo "@@ dv{{ k }}_{{ i }} $&dv{{ k }}_{{ i }}"
{% endfor %}
{% endfor %}
rusage totiter traniter tranpoints tranaccepted tranrejected totanalysis
wrdata wave.txt v(vdd0) v(x0.por) v(x0.xctl.porb) v(x0.lat) v(x0.latb) v(x0.xctl.c1) v(x0.xctl.c2) v(x0.xctl.doneb) v(done0) v(x0.xpor.xd1) v(x0.en) v(x0.biasp) v(x0.xb0.o2) v(f0_0) v(f0_1) i(vm0)
.endc
.end
