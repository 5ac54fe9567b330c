{% include '_header.j2' %}
* Trimmed drift over a fixed-seed Monte Carlo (kit _mismatch sections for MOS, HBT, RES): run k draws
* its part with `setseed {{ seed }}+k` before `reset`, so the decks of the four TC codes see the same
* parts; each run sweeps temperature as the drift bench does (27 C down to -40 C, 27 C up to 125 C).
x1 vdd vss vref ibias {{ tc('vdd') }} estrim_bandgap
{% include '_nodeset.j2' %}
.control
* unrolled: seeds as literals (a seed through a vector is printed as a rounded real)
{% for k in range(n_runs) %}
setseed {{ seed + k }}
reset
{% for sweep in ('27 -40 -1', '27 125 1') %}
dc temp {{ sweep }}
let i = 0
while i < length(v(vref))
  let q = v(vref)[i]
  echo "@@ vref $&q"
  let i = i + 1
end
destroy all
{% endfor %}
{% endfor %}
.endc
.end
