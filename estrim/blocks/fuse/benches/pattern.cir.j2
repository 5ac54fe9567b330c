* estrim fuse read-pattern bench at {{ fc.name }}: pattern 0x{{ '%02X' % pattern }}, one 8-bit read path.
* Ideal sources only here: the supply ramp, fsrc tied to vss, program gates off, the ammeter.
* Links at their band edges: intact {{ '%.4g' % r_intact }} Ohm (top of the intact band), blown {{ '%.4g' % r_blown }} Ohm (bottom of the blown band).
.temp {{ fc.temp }}
{{ fc.lib_lines() }}
{{ fuse }}
vdd vr 0 pwl(0 0 {{ fc.t_ramp }} {{ fc.vdd }})
vss vss 0 dc 0
vfs fsrc 0 dc 0
vpg pg 0 dc 0
vm vr vdd dc 0
x vdd vss fsrc {% for i in range(8) %}pg {% endfor %}{% for i in range(8) %}f{{ i }} {% endfor %}done estrim_fuse8_0
.control
* reported before the transient: a deck whose transient aborts still reports, and every figure it
* did not reach stays missing (NaN), which the checker fails
echo "@@ started 1"
* gear: the trapezoidal rule rings on the regenerative edges (controller keepers, bit latches) and
* once let a latch flip on a nonphysical step
option method=gear
* {{ numerics }} (reltol 1e-4 first): at the default 1e-3 a bit latch was seen to land in its other state within one
* step of lat's edge (ff, -40 C, fast ramp), a jump no device in it can make: with lat high, qb
* has no path to vss unless fuse is already high
option {{ numerics }}
* No rshunt or other simulator aid: the 1 TOhm from every node that this bench once carried itself
* stalled the step at the POR's diode (sf_m40C_2v7, slow ramp, pattern 0x55) where the plain deck ran
* through; a deck that stalls is re-run with the next NUMERICS
tran {{ tstep }} {{ t_end }} 0 {{ tmax }}
meas tran tpor when v(x.por)={{ fc.vdd / 2 }} rise=1
meas tran tdone when v(done)={{ fc.vdd / 2 }} rise=1
echo "@@ tpor $&tpor"
echo "@@ tdone $&tdone"
* supply current over the sense phase: POR release (por rising through vdd/2, which sets en and turns
* the sense bias on) to read_done (rising through vdd/2, which clears en and turns it off).  i(vm) is
* positive into the read path.  The charge gives the average (the checker divides by the window and
* by 8 bits), the largest accepted time point the peak
meas tran q integ i(vm) from=tpor to=tdone
echo "@@ q $&q"
meas tran ipk max i(vm) from=tpor to=tdone
echo "@@ ipk $&ipk"
meas tran iend avg i(vm) from={{ t_end - 1e-6 }} to={{ t_end }}
echo "@@ iend $&iend"
meas tran vpor find v(vdd) when v(x.por)={{ fc.vdd / 2 }} rise=1
echo "@@ vpor $&vpor"
* every MOS terminal at the decision (lat rising, all sense currents on) and at the end (static):
* the checker forms |VDS| |VGS| |VGD| of every device from them
meas tran tlat when v(x.lat)={{ fc.vdd / 2 }} rise=1
{% for n in nodes %}
meas tran na{{ loop.index0 }} find v({{ n }}) at=tlat
meas tran ne{{ loop.index0 }} find v({{ n }}) at={{ t_end - 10e-9 }}
echo "@@ na{{ loop.index0 }} $&na{{ loop.index0 }}"
echo "@@ ne{{ loop.index0 }} $&ne{{ loop.index0 }}"
{% endfor %}
{% for i in range(8) %}
meas tran b{{ i }} find v(f{{ i }}) at={{ t_end - 10e-9 }}
echo "@@ b{{ i }} $&b{{ i }}"
* sense differential at the decision (lat rising), signed so that positive is the right side
let dvn{{ i }} = {{ '' if (pattern // 2 ** i) % 2 else '-' }}(v(x.xb{{ i }}.fz) - v(x.xb{{ i }}.ref))
meas tran dv{{ i }} find dvn{{ i }} when v(x.lat)={{ fc.vdd / 2 }} rise=1
echo "@@ dv{{ i }} $&dv{{ i }}"
{% endfor %}
.endc
.end
