{% include '_header.j2' %}
* Offset versus every signed code (-31..31): one reset per mismatch sample (alterparam needs it),
* then the fuse lines are altered in place, which keeps each op's start from the last solution.
.control
{% for s in samples %}
{% set si = loop.index0 %}
{% for k, v in s.items() %}
alterparam {{ k }} = {{ '%.6f' % v }}
{% endfor %}
{% for code, bits in codes %}
* each code on a freshly reset circuit (the draws above persist: alterparam survives reset, alter does not)
reset
{% for k in range(6) %}
alter vt{{ k }} dc = {{ bits[k] * corner.vdd }}
{% endfor %}
op
let off = v(out) - v(cm)
echo "@@ s{{ si }}_c{{ code }} $&off"
let idac = -i(vddd)
echo "@@ s{{ si }}_i{{ code }} $&idac"
{% if si == 0 and code in soa_codes %}
{% for node, expr in soa_probes %}
let sv = {{ expr }}
echo "@@ soa_c{{ code }}_{{ node }} $&sv"
{% endfor %}
{% endif %}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
