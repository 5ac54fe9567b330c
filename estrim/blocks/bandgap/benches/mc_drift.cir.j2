{% include '_header.j2' %}
* Trimmed drift over a fixed-seed Monte Carlo (kit _mismatch sections for MOS, HBT, RES): run k draws
* its part with `setseed {{ seed }}+k` before the `reset` of each of its two sweeps (reset draws the
* mismatch again: the same seed draws the same part), so the decks of the four TC codes see the same
* parts; each run sweeps temperature as the drift bench does (27 C down to -40 C, 27 C up to 125 C).
* The OTA inputs a and g are reported with vref: a point where they differ is off the regulated point.
x1 vdd vss vref ibias {{ tc('vdd') }} estrim_bandgap
{% include '_nodeset.j2' %}
.control
* unrolled: seeds as literals (a seed through a vector is printed as a rounded real)
{% for k in range(n_runs) %}
{% for sweep in ('27 -40 -1', '27 125 1') %}
setseed {{ seed + k }}
reset
dc temp {{ sweep }}
let i = 0
while i < length(v(vref))
  let q = v(vref)[i]
  echo "@@ vref $&q"
  let q = v(x1.a)[i]
  echo "@@ node_x1_a $&q"
  let q = v(x1.g)[i]
  echo "@@ node_x1_g $&q"
  let i = i + 1
end
destroy all
{% endfor %}
{% endfor %}
.endc
.end
