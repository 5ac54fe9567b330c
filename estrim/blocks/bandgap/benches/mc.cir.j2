{% include '_header.j2' %}
* Fixed-seed Monte Carlo with the kit's _mismatch sections (MOS, HBT, RES): one session, reset every run.
x1 vdd vss vref ibias {{ tc('vdd') }} estrim_bandgap
{% include '_nodeset.j2' %}
.control
setseed {{ seed }}
let run = 0
while run < {{ n_runs }}
  reset
  op
  echo "@@ vref $&v(vref)"
  echo "@@ iout $&i(vbl)"
  let dab = v(x1.a) - v(x1.g)
  echo "@@ dab $&dab"
  destroy all
  let run = run + 1
end
.endc
.end
