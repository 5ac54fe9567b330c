{% include '_header.j2' %}
* Offset Monte Carlo with the DAC in the loop: per run, the wrappers' unit-sigma draws
* (numpy, seed {{ seed }}), then each of that run's fuse codes (zero before trim, the trimmed code
* after) on the same reset: the lines are sources altered in place.
.control
{% for s, codes in runs %}
{% for k, v in s.items() %}
alterparam {{ k }} = {{ '%.6f' % v }}
{% endfor %}
{% for bits in codes %}
* each code on a freshly reset circuit (the draws above persist: alterparam survives reset, alter does not)
reset
{% for k in range(6) %}
alter vt{{ k }} dc = {{ bits[k] * corner.vdd }}
{% endfor %}
op
let off = v(out) - v(cm)
echo "@@ offset{{ loop.index0 }} $&off"
destroy all
{% endfor %}
{% endfor %}
.endc
.end
