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
* sense differential at the decision (lat rising), pattern 0, every bit: v(fz) - v(ref)
{% for i in range(8) %}
let dvn{{ i }} = v(x0.xb{{ i }}.fz) - v(x0.xb{{ i }}.ref)
meas tran dv{{ i }} find dvn{{ i }} when v(x0.lat)={{ fc.vdd / 2 }} rise=1
echo "@@ dv{{ i }} $&dv{{ i }}"
{% endfor %}
wrdata wave.txt v(x0.xb0.fz) v(x0.xb0.ref) v(x0.xb0.outp) v(x0.xb0.outn) v(vdd0) v(x0.por) v(x0.lat) v(done0) v(x0.en) v(x0.xpor.x) v(x0.biasp)
.endc
.end
