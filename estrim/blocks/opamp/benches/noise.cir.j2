{% include '_header.j2' %}
* Unity-gain buffer; input-referred noise = output noise / gain (ngspice's inoise_spectrum).
vcm cm 0 dc {vcm} ac 1
x1 cm out out vdd vss ibias estrim_opamp
cl out 0 1p
.control
* the buffer's operating point: the level the start-up bench's output must reach (same buffer, load,
* common mode, supply and bias, once the ramps are over)
op
echo "@@ vout_op $&v(out)"
reset
noise v(out) vcm dec 20 10 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
echo "@@ noise_done 1"
.endc
.end
