* estrim fuse read path (issue 5), sizes from params.json (estrim.blocks.fuse.size).
* Only kit devices: every MOS is a mismatch wrapper (mosmm_n/p, unit sigma zero here; the
* Monte Carlo uses the kit's _mismatch libraries), rsil links, rppd reference and bias legs.
{% set d = p.devices %}
{% macro mos(name, type, dr, g, s, b, dev, m=None) -%}
x{{ name }} {{ dr }} {{ g }} {{ s }} {{ b }} mosmm_{{ type }} w={{ d[dev].w }}u l={{ d[dev].l }}u ng=1 m={{ m or d[dev].m }}
{%- endmacro %}
{% macro inv(name, a, y) -%}
{{ mos(name ~ 'n', 'n', y, a, 'vss', 'vss', 'inv_n') }}
{{ mos(name ~ 'p', 'p', y, a, 'vdd', 'vdd', 'inv_p') }}
{%- endmacro %}

{% if shared %}
* Latched comparator, PMOS input (the sensed nodes sit within ~0.1 V of vss).  lat low: every
* internal node reset to vss, tail off.  lat high: regenerates once; outp high when
* v(inp) > v(inn).  With lat held high it is a static CMOS latch: no current after the decision.
.subckt fuse_cmp inp inn outp outn lat vdd vss
{{ inv('il', 'lat', 'latb') }}
{{ mos('mt', 'p', 't', 'latb', 'vdd', 'vdd', 'cmp_tail') }}
{{ mos('m1', 'p', 'a', 'inp', 't', 'vdd', 'cmp_in') }}
{{ mos('m2', 'p', 'b', 'inn', 't', 'vdd', 'cmp_in') }}
{{ mos('m3', 'p', 'outn', 'outp', 'a', 'vdd', 'cmp_xp') }}
{{ mos('m4', 'p', 'outp', 'outn', 'b', 'vdd', 'cmp_xp') }}
{{ mos('m5', 'n', 'outn', 'outp', 'vss', 'vss', 'cmp_xn') }}
{{ mos('m6', 'n', 'outp', 'outn', 'vss', 'vss', 'cmp_xn') }}
{{ mos('r1', 'n', 'a', 'latb', 'vss', 'vss', 'cmp_rst') }}
{{ mos('r2', 'n', 'b', 'latb', 'vss', 'vss', 'cmp_rst') }}
{{ mos('r3', 'n', 'outn', 'latb', 'vss', 'vss', 'cmp_rst') }}
{{ mos('r4', 'n', 'outp', 'latb', 'vss', 'vss', 'cmp_rst') }}
* input hold capacitors (PMOS gates, channel inverted to vdd): the tail switching on kicks
* charge back through the pair's Cgs/Cgd; the link and reference legs differ in source
* impedance (40 Ohm to 2 kOhm), so without them the kick, not the resistance, decides.
{{ mos('ci1', 'p', 'vdd', 'inp', 'vdd', 'vdd', 'cmp_cin') }}
{{ mos('ci2', 'p', 'vdd', 'inn', 'vdd', 'vdd', 'cmp_cin') }}
.ends fuse_cmp

* Sense bias: diode mb carries (vdd - VSG)/Rb while en is high; with en low the switch opens
* and mpu holds biasp at vdd, so every sense mirror is off.
.subckt fuse_bias en biasp vdd vss
{{ mos('mb', 'p', 'biasp', 'biasp', 'vdd', 'vdd', 'mir') }}
xrb biasp nb vss rppd w={{ p.bias_r.w }}u l={{ p.bias_r.l }}u
{{ mos('ms', 'n', 'nb', 'en', 'vss', 'vss', 'sw') }}
{{ mos('mpu', 'p', 'biasp', 'en', 'vdd', 'vdd', 'sw') }}
.ends fuse_bias

* Power-on reset: supply-level detector.  x follows vdd through {{ p.por.n_diodes }} diode-connected PMOS once vdd
* exceeds their threshold sum; a long NMOS sink holds x low below it.  After the read (done
* high) the sink is switched off so the detector draws no static current; x then stays high.
* por is the buffered level; it is low while vdd is below the trip point.
.subckt fuse_por done por vdd vss
{% for i in range(p.por.n_diodes) %}
{% set top = 'vdd' if i == 0 else 'xd%d' % i %}
{% set bot = 'x' if i == p.por.n_diodes - 1 else 'xd%d' % (i + 1) %}
{{ mos('d%d' % i, 'p', bot, bot, top, 'vdd', 'por_dio') }}
{% endfor %}
{% for i in range(p.por.n_sink) %}
{% set top = 'x' if i == 0 else 'xs%d' % i %}
{% set bot = 'vss' if i == p.por.n_sink - 1 else 'xs%d' % (i + 1) %}
{{ mos('s%d' % i, 'n', top, 'doneb', bot, 'vss', 'por_sink') }}
{% endfor %}
* gate capacitance on x: a fast supply ramp couples x up through the diodes' own
* capacitance faster than the µA sink can hold it; the capacitor keeps x low until the level is real.
{{ mos('cx', 'n', 'vss', 'x', 'vss', 'vss', 'dly_cap') }}
{{ inv('idn', 'done', 'doneb') }}
* with the sink off the diode nodes would float on leakage alone: pin them to vdd after the read
{{ mos('px', 'p', 'x', 'doneb', 'vdd', 'vdd', 'sw') }}
{% for i in range(1, p.por.n_diodes) %}
{{ mos('pd%d' % i, 'p', 'xd%d' % i, 'doneb', 'vdd', 'vdd', 'sw') }}
{% endfor %}
{{ mos('i1n', 'n', 'xb', 'x', 'vss', 'vss', 'por_inv_n') }}
{{ mos('i1p', 'p', 'xb', 'x', 'vdd', 'vdd', 'por_inv_p') }}
* xb held to vdd by a capacitor while a fast ramp outruns the weak pull-up: no early por glitch
{{ mos('cxb', 'p', 'vdd', 'xb', 'vdd', 'vdd', 'dly_cap') }}
{{ inv('i2', 'xb', 'por') }}
.ends fuse_por

* Delay stage: out rises a delay after in rises (c charged by a stack of long PMOS
* limiters into a MOS gate capacitor) and falls at once when in falls.
.subckt fuse_dly in out vdd vss
{{ inv('i0', 'in', 'inb') }}
{% for i in range(p.ctrl.n_lim) %}
{% set top = 'vdd' if i == 0 else 'l%d' % i %}
{{ mos('l%d' % i, 'p', 'l%d' % (i + 1), 'vss', top, 'vdd', 'dly_lim') }}
{% endfor %}
{{ mos('sp', 'p', 'c', 'inb', 'l%d' % p.ctrl.n_lim, 'vdd', 'sw') }}
{{ mos('sn', 'n', 'c', 'inb', 'vss', 'vss', 'sw') }}
{{ mos('cg', 'n', 'vss', 'c', 'vss', 'vss', 'dly_cap') }}
{{ inv('i1', 'c', 'cb') }}
{{ inv('i2', 'cb', 'out') }}
.ends fuse_dly

* Read controller: por high starts the sense (en); lat follows after the settle delay;
* done (read_done) after the decision delay, which ends the sense.  lat stays high: the
* comparators hold their decisions until the supply goes away.
.subckt fuse_ctrl por en lat done vdd vss
xd1 por lat vdd vss fuse_dly
xd2 lat done vdd vss fuse_dly
{{ inv('ip', 'por', 'porb') }}
* en = NOR(porb, done)
{{ mos('na', 'n', 'en', 'porb', 'vss', 'vss', 'inv_n') }}
{{ mos('nb', 'n', 'en', 'done', 'vss', 'vss', 'inv_n') }}
{{ mos('pa', 'p', 'en1', 'porb', 'vdd', 'vdd', 'inv_p') }}
{{ mos('pb', 'p', 'en', 'done', 'en1', 'vdd', 'inv_p') }}
.ends fuse_ctrl

{% endif %}
* One bit: link (rsil) from the sense node fz to the fsrc pad, reference leg (rppd) to vss,
* each fed by a sense mirror from biasp (off when biasp is at vdd).  prog: the program
* switch that pulls fz low while fsrc is raised to the program supply.
* fuse = 1 when the link reads above the reference (blown).
{% for bitname, link_ohm in variants %}
.subckt {{ bitname }} fsrc prog fuse biasp lat vdd vss
{{ mos('mf', 'p', 'fz', 'biasp', 'vdd', 'vdd', 'mir') }}
{{ mos('mr', 'p', 'ref', 'biasp', 'vdd', 'vdd', 'mir') }}
{% if link_ohm is not none %}
* bench only: the link modelled at its band edge, {{ link_ohm }} Ohm
rlink fz fsrc {{ link_ohm }}
{% else %}
xlink fz fsrc vss rsil w={{ p.link.w }}u l={{ p.link.l }}u
{% endif %}
{% if fault == 'ref_open' %}
* planted fault: the reference leg opened
xref refx vss vss rppd w={{ p.ref.w }}u l={{ p.ref.l }}u
{% else %}
xref ref vss vss rppd w={{ p.ref.w }}u l={{ p.ref.l }}u
{% endif %}
xprog fz prog vss vss sg13_hv_nmos w={{ p.prog.w }}u l={{ p.prog.l }}u ng={{ p.prog.ng }}
xc fz ref outp outn lat vdd vss fuse_cmp
{{ inv('ia', 'outp', 'fb') }}
{{ inv('ib', 'fb', 'fuse') }}
* dummy load on outn so both latch sides see the same capacitance
{{ inv('id', 'outn', 'nd') }}
.ends {{ bitname }}
{% endfor %}

* The 8-bit read path.  fsrc: the program pad, tied to vss in the application except while
* programming; prog<i>: program switch of bit i.
.subckt estrim_fuse8{{ tag }} vdd vss fsrc {% for i in range(8) %}prog{{ i }} {% endfor %}{% for i in range(8) %}fuse{{ i }} {% endfor %}read_done
xpor read_done por vdd vss fuse_por
xctl por en lat read_done vdd vss fuse_ctrl
xbias en biasp vdd vss fuse_bias
{% for i in range(8) %}
xb{{ i }} fsrc prog{{ i }} fuse{{ i }} biasp lat vdd vss {{ bits[i] }}
{% endfor %}
.ends estrim_fuse8{{ tag }}
