{% include '_header.j2' %}
* Supply and bias ramp from zero in 10 us; the buffer output must reach its operating point and stay
* (no latched-off bias): the check holds v(out) against the noise bench's op of the same buffer.
vdd2 vdd_r 0 pwl(0 0 10u {vdd})
vcm cm 0 pwl(0 0 10u {vcm})
x1 cm out out vdd_r vss ib_r estrim_opamp
{{ bias_ramped|default('ibr vdd_r ib_r pwl(0 0 10u {ibias})') }}
cl out 0 1p
.control
tran 10n 40u
meas tran vend find v(out) at=40u
echo "@@ vend $&vend"
wrdata startup.txt v(out)
.endc
.end
