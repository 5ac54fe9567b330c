{% include '_header.j2' %}
* Offset Monte Carlo, unity-gain buffer at vcm: offset = v(out) - v(cm), one ngspice session.
{% if kit_mc %}
* Mismatch from the kit's own _mismatch libraries (agauss), wrappers at zero.
{% else %}
* Mismatch from the wrappers: unit-sigma <inst>vt/<inst>u0 drawn in Python (numpy, seed {{ seed }}).
{% endif %}
vcm cm 0 dc {vcm}
x1 cm out out vdd vss ibias estrim_opamp
.control
{% if kit_mc %}
setseed {{ seed }}
let run = 0
while run < {{ n_runs }}
  reset
  op
  let off = v(out) - v(cm)
  echo "@@ offset $&off"
  destroy all
  let run = run + 1
end
{% else %}
{% for sample in samples %}
{% for k, v in sample.items() %}
alterparam {{ k }} = {{ '%.6f' % v }}
{% endfor %}
reset
op
let off = v(out) - v(cm)
echo "@@ offset $&off"
destroy all
{% endfor %}
{% endif %}
.endc
.end
