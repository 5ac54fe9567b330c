{% include '_header.j2' %}
* Unity-gain buffer, 1 pF, 1 V input step up then down (1 ns edges).
.param vlo={vcm-0.5} vhi={vcm+0.5}
vcm cm 0 dc {vlo} pulse({vlo} {vhi} 0.2u 1n 1n 1.8u 4u)
x1 cm out out vdd vss ibias estrim_opamp
cl out 0 1p
.control
tran 0.5n 4u
let lo = {{ corner.vdd / 2 - 0.5 }}
let hi = {{ corner.vdd / 2 + 0.5 }}
let v20 = lo + 0.2
let v80 = lo + 0.8
meas tran tr1 when v(out)=v20 rise=1
meas tran tr2 when v(out)=v80 rise=1
meas tran tf1 when v(out)=v80 fall=1
meas tran tf2 when v(out)=v20 fall=1
let sr_r = 0.6/(tr2-tr1)/1e6
let sr_f = 0.6/(tf2-tf1)/1e6
echo "@@ slew_rise $&sr_r"
echo "@@ slew_fall $&sr_f"
* the output must reach each level of the step (within {{ '%g' % (slew_reach * 1e3) }} mV) after its edge (0.2 us up,
* 2.001 us down) and before the next: on an output that clips short of a level the meas finds no
* crossing, the echo has no value and the slew and settling rows read "not measured"
let vtop = hi - {{ slew_reach }}
let vbot = lo + {{ slew_reach }}
meas tran treach_hi when v(out)=vtop rise=1 td=0.2u
meas tran treach_lo when v(out)=vbot fall=1 td=2u
echo "@@ reach_hi $&treach_hi"
echo "@@ reach_lo $&treach_lo"
wrdata slew.txt v(out)
.endc
.end
