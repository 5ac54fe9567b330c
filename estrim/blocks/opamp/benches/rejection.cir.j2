{% include '_header.j2' %}
* DC feedback through rf keeps the output mid-range; cin (1 F) opens the loop for AC,
* so the output responds to the differential source, the common mode and the supplies open-loop.
vcm cm 0 dc {vcm} ac 0
vdiff in cm dc 0 ac 0
x1 cm inn out vdd vss ibias estrim_opamp
cl out 0 1p
eb outb 0 out 0 1
rf outb inn 1g
cin in inn 1
.control
* one source driven at a time; the circuit is reset before each analysis (reset also puts every
* source's ac magnitude back to the netlist's 0)
reset
alter @vdiff[acmag] = 1
ac lin 1 1k 1k
let ad = mag(v(out))
reset
alter @vcm[acmag] = 1
ac lin 1 1k 1k
let acm = mag(v(out))
reset
alter @vdd[acmag] = 1
ac lin 1 1k 1k
let add = mag(v(out))
reset
alter @vss[acmag] = 1
ac lin 1 1k 1k
let ass = mag(v(out))
let cmrr = 20*log10(ac1.ad/ac2.acm)
let psrrp = 20*log10(ac1.ad/ac3.add)
let psrrn = 20*log10(ac1.ad/ac4.ass)
let a1k = 20*log10(ac1.ad)
echo "@@ cmrr $&cmrr"
echo "@@ psrr_p $&psrrp"
echo "@@ psrr_n $&psrrn"
echo "@@ ad_1k_db $&a1k"
.endc
.end
