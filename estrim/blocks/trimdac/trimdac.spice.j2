* estrim_trimdac: 6-bit sign/magnitude current-trim DAC on the op-amp's first-stage load.
* Sizes from params.json (estrim.blocks.trimdac.size).  Every MOS is a mismatch wrapper
* driven by global parameters <inst>vt, <inst>u0.
* Pins: ibias = the op-amp's bias diode net (dr mirrors it, so I_unit tracks the op-amp's bias);
* n1/n2 = the op-amp's load nodes; t0..t4 magnitude (t0 LSB), t5 sign, high = 1 (fuse blown).
* Sign 0 steers into n1 (output up: positive offset shift), sign 1 into n2.
{% set d = p.devices %}
{% macro mos(name, dr, g, s, b) -%}
x{{ name }} {{ dr }} {{ g }} {{ s }} {{ b }} mosmm_{{ d[name].type }} w={{ d[name].w }}u l={{ d[name].l }}u ng={{ d[name].ng }} m={{ d[name].m }} vtmm={ {{- name }}vt} u0mm={ {{- name }}u0}
{%- endmacro %}
.subckt estrim_trimdac vdd vss ibias n1 n2 t0 t1 t2 t3 t4 t5
* reference leg: same L and current density as the op-amp's m8, so the ratio is a width ratio
{{ mos('dr', 'pd', 'ibias', 'vss', 'vss') }}
* rd degenerates the diode: the units see the diode's VSG plus I_ref*rd, a step whose current gain
* follows the units' gm/ID, which falls with temperature like the input pair's: so the trim step
* in volts (I_unit/gm1) holds over temperature (size.py calibrates rd)
xrd vdd sd vdd rppd w={{ p.rd.w }}u l={{ p.rd.l }}u
{{ mos('dd', 'pd', 'pd', 'sd', 'vdd') }}
{% for k in range(5) %}
* bit {{ k }}: {{ 2**k }} unit(s), drain always on isum (so every unit sees the same VDS on or off);
* on (t{{ k }} high) its gate gk{{ k }} joins pd through dg{{ k }}, off dh{{ k }} pulls it to vdd.
{{ mos('du%d' % k, 'isum', 'gk%d' % k, 'vdd', 'vdd') }}
{{ mos('dg%d' % k, 'gk%d' % k, 'tb%d' % k, 'pd', 'vdd') }}
{{ mos('dh%d' % k, 'gk%d' % k, 't%d' % k, 'vdd', 'vdd') }}
{% endfor %}
{% for k in range(6) %}
{{ mos('di%dn' % k, 'tb%d' % k, 't%d' % k, 'vss', 'vss') }}
{{ mos('di%dp' % k, 'tb%d' % k, 't%d' % k, 'vdd', 'vdd') }}
{% endfor %}
* sign steering: t5 low -> dsp on -> n1; t5 high -> tb5 low -> dsn on -> n2
{{ mos('dsp', 'n1', 't5', 'isum', 'vdd') }}
{{ mos('dsn', 'n2', 'tb5', 'isum', 'vdd') }}
.ends estrim_trimdac
