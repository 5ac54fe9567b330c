{% include '_header.j2' %}
* Inverting gain of -1; the feedback network hangs on a unity VCVS copy of the output
* so it does not load the op-amp (only CL does).  10 kOhm keeps the pole of the feedback
* resistance with the pair's input capacitance (~0.5 pF) far above the UGB.
vcm cm 0 dc {vcm}
vin in cm dc 0 ac 1 pulse(0 20m 0.5u 1n 1n 1u 2u)
x1 cm inn out vdd vss ibias estrim_opamp
cl out 0 1p
eb outb 0 out 0 1
r1 in inn 10k
r2 outb inn 10k
.control
op
echo "@@ vout $&v(out)"
echo "@@ idd $&i(vdd)"
{% for n in nodes %}
echo "@@ node_{{ n|replace('.', '_') }} $&v({{ n }})"
{% endfor %}
reset
dc vin -{{ corner.vdd / 2 }} {{ corner.vdd / 2 }} 0.01
let gcl = deriv(v(out))
meas dc vo_lo min v(out)
meas dc vo_hi max v(out)
echo "@@ swing_lo $&vo_lo"
echo "@@ swing_hi $&vo_hi"
reset
ac dec 20 1 1g
meas ac acl find vdb(out) at=10
let lim = acl - 3
meas ac f3db when vdb(out)=lim fall=1
echo "@@ cl_gain_db $&acl"
echo "@@ cl_bw $&f3db"
* small-signal step response of the closed loop (-20 mV at the output)
reset
tran 1n 1.5u
meas tran v0 find v(out) at=0.49u
meas tran vmin min v(out) from=0.5u to=1.5u
meas tran vfin find v(out) at=1.49u
let ovs = 100*(vfin - vmin)/(v0 - vfin)
echo "@@ cl_overshoot_pct $&ovs"
.endc
.end
