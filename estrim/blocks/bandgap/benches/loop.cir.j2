{% include '_header.j2' %}
* Loop gain of the core: the loop is broken at mnn's gate (ngl) by a voltage source from the OTA
* output ng; mnn's gate draws no current, so T = -v(ng)/v(ngl) is the whole loop's return ratio.
x1 vdd vss vref ibias {{ tc('vdd') }} estrim_bandgap
{% include '_nodeset.j2' %}
.nodeset v(x1.ngl)={{ '%.5f' % ns['x1.ng'] if ns is defined and ns else 0.85 }}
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
ac dec 20 1 1g
let tl = -v(x1.ng)/v(x1.ngl)
let mg = db(tl)
let ph = 180/PI*cph(tl)
let pm = 180 + ph
let dc0 = mg[0]
meas ac ugf when mg=0
meas ac pmm find pm at=ugf
echo "@@ dc_gain $&dc0"
echo "@@ ugf $&ugf"
echo "@@ pm $&pmm"
.endc
.end
