{% set i = inst|default('x1') %}
{% if ns is defined and ns %}
* Nodesets at this section's own solution at this temperature and supply (the drift sweep's)
.nodeset {% for n, v in ns.items() %}v({{ n }})={{ '%.5f' % v }} {% endfor %}

{% else %}
* Nodesets near the operating point, following temperature (node a -1.35 mV/C, c2 -1.6 mV/C, simulated) and supply: a plain op
* from junction guesses fails at some corners, and in a Monte Carlo run it once settled at vref 0.67 V.
* Whether the circuit reaches this state from zero is the start-up bench's job.
.nodeset v({{ i }}.a)={{ '%.3f' % (0.655 - 0.00135 * (temp - 27)) }} v({{ i }}.b)={{ '%.3f' % (0.655 - 0.00135 * (temp - 27)) }}
+ v({{ i }}.c2)={{ '%.3f' % (0.573 - 0.0016 * (temp - 27)) }} v({{ vref_node|default('vref') }})=1.0 v({{ i }}.ng)=0.85 v({{ i }}.x)=0.85
+ v({{ i }}.sj)=0 v({{ i }}.pg)={vdd-0.97} v({{ i }}.tail)=1.6 v({{ i }}.sp)={vdd-0.35}
{% set code = code|default(0) %}
* TC selector: every tap and tree node near b; each complement high (vdd) for a clear bit, at the
* pull-down diode (~0.6 V) for a set one (a code-3 sweep from the old nodesets landed on a false point)
+ v({{ i }}.g)={{ '%.3f' % (0.655 - 0.00135 * (temp - 27)) }} v({{ i }}.h0)={{ '%.3f' % (0.655 - 0.00135 * (temp - 27)) }} v({{ i }}.h1)={{ '%.3f' % (0.655 - 0.00135 * (temp - 27)) }} v({{ i }}.t1)={{ '%.3f' % (0.655 - 0.00135 * (temp - 27)) }} v({{ i }}.t2)={{ '%.3f' % (0.655 - 0.00135 * (temp - 27)) }} v({{ i }}.t3)={{ '%.3f' % (0.655 - 0.00135 * (temp - 27)) }}
{% for k in (0, 1) %}
{% if (code // (2 ** k)) % 2 %}
+ v({{ i }}.tc{{ k }}b)=0.6 v({{ i }}.ti{{ k }}m)=0.6
{% else %}
+ v({{ i }}.tc{{ k }}b)={vdd} v({{ i }}.ti{{ k }}m)={vdd-1.1}
{% endif %}
{% endfor %}
+ v({{ i }}.tis)={{ 0.55 if code else 0.2 }}
{% endif %}
