* estrim_bandgap: current-mode bandgap on npn13G2 and the op-amp's bias, sizes from params.json
* q1 ({{ p.hbts.q1.nx }} npn13G2 Nx=1 units) and q2 ({{ p.hbts.q2.nx }} units) diode-connected, as the layout's array; r1 carries VT ln N; r2a/r2b carry VBE;
* the PMOS OTA mp1/mp2 (load mn1/mn2) drives mnn, whose current the PMOS diode mpd mirrors into
* every leg: a, b, vref (r3), the OTA tail, and ibias ({{ '%.3g' % (p.ibias_out*1e6) }} uA into the op-amp).
* Start-up: while vref is below an NMOS threshold (zero current, or the state with q1/q2 off) mnk is
* off, the weak stack mpsu1/mpsu2 lifts sj and mnsu pulls pg down into ng (Cc), lifting mnn's gate; at vref ~ 1 V mnk holds sj low.
* selft: the kit's HBT self-heating switch, off here: a unit dissipates < 1 uW (x rth 11 kK/W = 5 mK),
* and with it on the operating point went to NaN (the units' thermal nodes) in op-amp and bandgap
* benches at 27 and 125 C.  selft=1 on the instance turns it back on.
.subckt estrim_bandgap {{ pins|join(' ') }} selft=0
{% for name, d in p.devices.items() %}
x{{ name }} {{ conn[name]|join(' ') }} mosmm_{{ d.type }} w={{ d.w }}u l={{ d.l }}u ng={{ d.ng }} m={{ d.m }} vtmm={ {{- name }}vt} u0mm={ {{- name }}u0}
{% endfor %}
{% for name, q in p.hbts.items() %}
{% for i in range(q.nx) %}
x{{ name }}_{{ i }} {{ hbt_conn[name]|join(' ') }} npn13G2 Nx=1 selft={selft}
{% endfor %}
{% endfor %}
{% for name, r in p.resistors.items() %}
{% set a, b = res_conn[name] %}
{% for i in range(r.nseg) %}
x{{ name }}_{{ i }} {{ a if i == 0 else name ~ '_' ~ i }} {{ b if i == r.nseg - 1 else name ~ '_' ~ (i + 1) }} vss rppd w={{ r.w }}u l={{ r.l }}u
{% endfor %}
{% endfor %}
xcc ng vss cap_cmim w={{ p.cc.w }}u l={{ p.cc.l }}u
.ends estrim_bandgap
