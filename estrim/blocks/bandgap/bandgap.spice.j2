* estrim_bandgap: current-mode bandgap on npn13G2 and the op-amp's bias, sizes from params.json
* q1 (Nx={{ p.hbts.q1.nx }}) and q2 (Nx={{ p.hbts.q2.nx }}) diode-connected; r1 carries VT ln N; r2a/r2b carry VBE;
* the PMOS OTA mp1/mp2 (load mn1/mn2) drives mnn, whose current the PMOS diode mpd mirrors into
* every leg: a, b, vref (r3), the OTA tail, and ibias ({{ '%.3g' % (p.ibias_out*1e6) }} uA into the op-amp).
* Start-up: while vref is below an NMOS threshold (zero current, or the state with q1/q2 off) mnk is
* off, the weak stack mpsu1/mpsu2 lifts sj and mnsu pulls pg down; at vref ~ 1 V mnk holds sj low.
.subckt estrim_bandgap {{ pins|join(' ') }}
{% for name, d in p.devices.items() %}
x{{ name }} {{ conn[name]|join(' ') }} mosmm_{{ d.type }} w={{ d.w }}u l={{ d.l }}u ng={{ d.ng }} m={{ d.m }} vtmm={ {{- name }}vt} u0mm={ {{- name }}u0}
{% endfor %}
{% for name, q in p.hbts.items() %}
x{{ name }} {{ hbt_conn[name]|join(' ') }} npn13G2 Nx={{ q.nx }}
{% endfor %}
{% for name, r in p.resistors.items() %}
{% set a, b = res_conn[name] %}
{% for i in range(r.nseg) %}
x{{ name }}_{{ i }} {{ a if i == 0 else name ~ '_' ~ i }} {{ b if i == r.nseg - 1 else name ~ '_' ~ (i + 1) }} vss rppd w={{ r.w }}u l={{ r.l }}u
{% endfor %}
{% endfor %}
xcc ng vss cap_cmim w={{ p.cc.w }}u l={{ p.cc.l }}u
.ends estrim_bandgap
