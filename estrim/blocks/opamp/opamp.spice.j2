* estrim_opamp: two-stage Miller op-amp, sizes from params.json (estrim.blocks.opamp.size)
* NMOS pair m1/m2 on tail m5, PMOS mirror load m3(diode)/m4, PMOS CS m6, NMOS sink m7,
* bias diode m8 fed by ibias ({{ '%.3g' % (p.ibias*1e6) }} uA nominal), Cc (cap_cmim) in series with Rz (rppd).
* Each MOS is a mismatch wrapper (mosmm_n/p) driven by global parameters <inst>vt, <inst>u0.
{% set name = 'estrim_opamp_trim' if trim_pins else 'estrim_opamp' %}
{% if trim_pins %}
* Variant with the first-stage load nodes n1 (diode side) and n2 (output side) as pins, for the trim DAC.
{% endif %}
.subckt {{ name }} inp inn out vdd vss ibias{{ ' n1 n2' if trim_pins else '' }}
{% for name, d in p.devices.items() %}
x{{ name }} {{ conn[name]|join(' ') }} mosmm_{{ d.type }} w={{ d.w }}u l={{ d.l }}u ng={{ d.ng }} m={{ d.m }} vtmm={ {{- name }}vt} u0mm={ {{- name }}u0}
{% endfor %}
xrz n2 nz vss rppd w={{ p.passives.rz.w }}u l={{ p.passives.rz.l }}u
xcc nz out cap_cmim w={{ p.passives.cc.w }}u l={{ p.passives.cc.l }}u
.ends {{ name }}
