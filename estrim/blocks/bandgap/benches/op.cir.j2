{% include '_header.j2' %}
* One operating point at .temp {{ temp }} on a fresh circuit (the drift sweep's cross-check: its own
* deck and session, no sweep, nodesets only as a starting guess).
x1 vdd vss vref ibias {{ tc('vdd') }} estrim_bandgap
{% include '_nodeset.j2' %}
.control
op
echo "@@ op_vref $&v(vref)"
let dab = v(x1.a) - v(x1.g)
echo "@@ op_dab $&dab"
.endc
.end
