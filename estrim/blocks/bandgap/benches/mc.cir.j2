{% include '_header.j2' %}
* Fixed-seed Monte Carlo with the kit's _mismatch sections (MOS, HBT, RES): one session, reset every run.
x1 vdd vss vref ibias estrim_bandgap
.control
* 10 GOhm from every node to ground: a convergence aid, 2e-5 of the leg currents
option rshunt=1e10
setseed {{ seed }}
let run = 0
while run < {{ n_runs }}
  reset
  op
  echo "@@ vref $&v(vref)"
  echo "@@ iout $&i(vbl)"
  destroy all
  let run = run + 1
end
.endc
.end
