{% include '_header.j2' %}
* Offset Monte Carlo with the DAC in the loop: per run, the wrappers' unit-sigma draws
* (numpy, seed {{ seed }}) and that run's fuse code (zero before trim, the trimmed code after).
.control
{% for s, bits in runs %}
{% for k, v in s.items() %}
alterparam {{ k }} = {{ '%.6f' % v }}
{% endfor %}
reset
{% for k in range(6) %}
alter vt{{ k }} dc = {{ bits[k] * corner.vdd }}
{% endfor %}
op
let off = v(out) - v(cm)
echo "@@ offset $&off"
destroy all
{% endfor %}
.endc
.end
