{% set ac_vdd = 1 %}
{% include '_header.j2' %}
* Supply ripple to vref and to the bias current at 1 kHz.
x1 vdd vss vref ibias {{ tc('vdd') }} estrim_bandgap
{% include '_nodeset.j2' %}
.control
* the operating point first, held against the regulated point (OTA inputs a, g; vref), then
* the ac analysis on a reset circuit
reset
op
echo "@@ op_vref $&v(vref)"
let dab = v(x1.a) - v(x1.g)
echo "@@ op_dab $&dab"
destroy all
reset
ac lin 1 1k 1k
let psrr = -20*log10(mag(v(vref)))
let ib_ripple = mag(i(vbl))
echo "@@ psrr $&psrr"
echo "@@ ib_ripple $&ib_ripple"
.endc
.end
