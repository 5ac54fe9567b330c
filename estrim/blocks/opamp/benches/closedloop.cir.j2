{% include '_header.j2' %}
* Inverting gain of -1; the feedback network hangs on a unity VCVS copy of the output
* so it does not load the op-amp (only CL does).
vcm cm 0 dc {vcm}
vin in cm dc 0 ac 1
x1 cm inn out vdd vss ibias estrim_opamp
cl out 0 1p
eb outb 0 out 0 1
r1 in inn 100k
r2 outb inn 100k
.control
op
echo "@@ vout $&v(out)"
echo "@@ idd $&i(vdd)"
{% for n in nodes %}
echo "@@ node_{{ n|replace('.', '_') }} $&v({{ n }})"
{% endfor %}
dc vin -{{ corner.vdd / 2 }} {{ corner.vdd / 2 }} 0.01
let gcl = deriv(v(out))
meas dc vo_lo min v(out)
meas dc vo_hi max v(out)
echo "@@ swing_lo $&vo_lo"
echo "@@ swing_hi $&vo_hi"
ac dec 20 1 1g
meas ac acl find vdb(out) at=10
let lim = acl - 3
meas ac f3db when vdb(out)=lim fall=1
echo "@@ cl_gain_db $&acl"
echo "@@ cl_bw $&f3db"
.endc
.end
