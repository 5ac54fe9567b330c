{% include '_header.j2' %}
* Tian's loop-gain probe in a unity-gain buffer with 1 pF: a voltage injection (vi, run 1)
* and a current injection (ii, run 2) at the same point, combined into T without breaking DC.
vcm cm 0 dc {vcm}
x1 cm inn out vdd vss ibias estrim_opamp
cl out 0 1p
vi x out dc 0 ac 1
ii 0 x dc 0 ac 0
rw x inn 1m
.control
ac dec 40 1 1g
* the second injection on a freshly reset circuit (reset restores the netlist: vi driven, ii not)
reset
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1 1g
let av = ac1.v(x)
let ai = ac1.i(vi)
let bv = ac2.v(x)
let bi = ac2.i(vi)
let tt = -1/(1 - 1/(2*(ai*bv - av*bi) + av + bi))
let tdb = db(tt)
let tph = 180/pi*cph(tt)
settype decibel tdb
meas ac a0 find tdb at=1
meas ac ugb when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
{% raw %}
if pm > 180
  let pm = pm - 360
end
{% endraw %}
echo "@@ dc_gain $&a0"
echo "@@ ugb $&ugb"
echo "@@ phase_margin $&pm"
wrdata loopgain.txt tdb tph
.endc
.end
