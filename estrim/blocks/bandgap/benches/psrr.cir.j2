{% set ac_vdd = 1 %}
{% include '_header.j2' %}
* Supply ripple to vref and to the bias current at 1 kHz.
x1 vdd vss vref ibias {{ tc('vdd') }} estrim_bandgap
{% include '_nodeset.j2' %}
.control
ac lin 1 1k 1k
let psrr = -20*log10(mag(v(vref)))
let ib_ripple = mag(i(vbl))
echo "@@ psrr $&psrr"
echo "@@ ib_ripple $&ib_ripple"
.endc
.end
