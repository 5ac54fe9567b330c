* estrim fuse read path (issue 5), sizes from params.json (estrim.blocks.fuse.size).
* Only kit devices (sg13_hv_nmos/pmos, rsil, rppd).  The comparators' mismatch comes from the kit's
* own _mismatch libraries in the Monte Carlo bench, so the devices are the kit's directly.
{% set d = p.devices %}
{% macro mos(name, type, dr, g, s, b, dev, m=None) -%}
x{{ name }} {{ dr }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ type }}mos w={{ d[dev].w }}u l={{ d[dev].l }}u ng=1 m={{ m or d[dev].m }}
{%- endmacro %}
{% macro inv(name, a, y) -%}
{{ mos(name ~ 'n', 'n', y, a, 'vss', 'vss', 'inv_n') }}
{{ mos(name ~ 'p', 'p', y, a, 'vdd', 'vdd', 'inv_p') }}
{%- endmacro %}

{% if shared %}
* Sense bias: diode mb carries (vdd - VSG)/Rb while en is high; with en low the switch opens
* and mpu holds biasp at vdd, so every mirror fed from biasp (sense legs, comparators, delays) is off.
.subckt fuse_bias en biasp vdd vss
{{ mos('mb', 'p', 'biasp', 'biasp', 'vdd', 'vdd', 'mir') }}
xrb biasp nb vss rppd w={{ p.bias_r.w }}u l={{ p.bias_r.l }}u
{{ mos('ms', 'n', 'nb', 'en', 'vss', 'vss', 'sw') }}
{{ mos('mpu', 'p', 'biasp', 'en', 'vdd', 'vdd', 'sw') }}
.ends fuse_bias

* Power-on reset: supply-level detector.  An rppd divider ({{ p.por.n_seg }} segment lengths, tap x
* {{ p.por.n_seg - p.por.n_top }} of them above the foot) feeds an NMOS (i1n) against a long PMOS pull-up (gate at vss):
* xb falls once the tap reaches about one NMOS threshold, at vdd ~ Vthn * {{ p.por.n_seg }}/{{ p.por.n_seg - p.por.n_top }}.
* Every node of the divider has a resistive path at any supply: none is left to junction leakage.
* The divider and i1n sit on foot switches (s0, s1, on while done is low): at a few hundred mV of
* supply the weak feet lift the tap and i1n's source together, so i1n cannot pull xb down and
* release por early.  After the read (done high) the foot and the pull-up are cut (no static current) and
* i1h holds xb low, so por stays high.  por is low while vdd is below the trip.
.subckt fuse_por done por vdd vss
* three resistors, not {{ p.por.n_seg }}: a chain of short rppd segments left nodes the transient stalled on
xr0 vdd xd1 vss rppd w={{ p.por.seg.w }}u l={{ p.por.seg.l }}u
xr1 xd1 x vss rppd w={{ p.por.seg.w }}u l={{ p.por.seg.l * (p.por.n_top - 1) }}u
xr2 x xf vss rppd w={{ p.por.seg.w }}u l={{ p.por.seg.l * (p.por.n_seg - p.por.n_top) }}u
{{ mos('s0', 'n', 'xf', 'doneb', 'vss', 'vss', 'sw') }}
{{ inv('idn', 'done', 'doneb') }}
* hysteresis: once xb falls, hy shorts the top segment and lifts the tap by ~1/{{ p.por.n_seg }}: on a slow
* ramp xb would otherwise linger near mid-supply and por with it (the controller then half-starts).
* Gated by xb, not por: at a few hundred mV of supply xb is held high, so hy cannot start on.
{{ mos('hy', 'p', 'xd1', 'xb', 'vdd', 'vdd', 'sw') }}
{{ mos('i1n', 'n', 'xb', 'x', 'xn', 'vss', 'por_inv_n') }}
* i1n's own foot, driven like s0: sharing the divider's foot left a path vdd-divider-i1n-i1h after the read
{{ mos('s1', 'n', 'xn', 'doneb', 'vss', 'vss', 'sw') }}
{{ mos('i1p', 'p', 'xb', 'vss', 'xp', 'vdd', 'por_inv_p') }}
{{ mos('i1s', 'p', 'xp', 'done', 'vdd', 'vdd', 'sw') }}
{{ mos('i1h', 'n', 'xb', 'done', 'vss', 'vss', 'sw') }}
* xb held to vdd by a capacitor while a fast ramp outruns the weak pull-up: no early por glitch
{{ mos('cxb', 'p', 'vdd', 'xb', 'vdd', 'vdd', 'dly_cap') }}
{{ inv('i2', 'xb', 'por') }}
.ends fuse_por

* Read controller.  por high starts the sense (en, the bias on).  lat rises when c1, charged by a
* biasp mirror leg, crosses the inverter threshold: the delay C*Vth/I tracks the supply in both
* numerator and denominator, so it spreads far less than a fixed current would.  done follows
* when c2 (released only once lat is high) crosses; done ends the sense.  Both steps hold
* themselves (keeper PMOS) so leakage of the floating capacitors after the bias is off cannot
* reopen the bit latches; por low clears them.  lat's keeper is weak (a few µA): a strong one
* closes a loop fast enough to swing lat rail to rail in well under a ns, an edge the bit latches
* then see while both their paths conduct, and which a transient step can jump across.
.subckt fuse_ctrl por biasp en lat latb done vdd vss
{{ inv('ip', 'por', 'porb') }}
{{ mos('l1', 'p', 'c1', 'biasp', 'vdd', 'vdd', 'dly_lim') }}
{{ mos('r1', 'n', 'c1', 'porb', 'vss', 'vss', 'sw') }}
{{ mos('k1', 'p', 'c1', 'latb', 'vdd', 'vdd', 'keep') }}
{{ mos('c1', 'n', 'vss', 'c1', 'vss', 'vss', 'lat_cap') }}
{{ inv('i1', 'c1', 'latb') }}
{{ inv('i1b', 'latb', 'lat') }}
* c2's leg runs from the start but into a short until lat: a series switch instead would leave
* a floating node between leg and switch that charges to vdd and dumps onto c2 when it opens
{{ mos('l2', 'p', 'c2', 'biasp', 'vdd', 'vdd', 'dly_lim') }}
{{ mos('r2', 'n', 'c2', 'porb', 'vss', 'vss', 'sw') }}
{{ mos('r2b', 'n', 'c2', 'latb', 'vss', 'vss', 'sw') }}
* strong keeper here: done turns the bias off and with it c2's charging leg, so the keeper must
* take over at once or c2 would stall at the inverter threshold
{{ mos('k2', 'p', 'c2', 'doneb', 'vdd', 'vdd', 'sw') }}
{{ mos('c2', 'n', 'vss', 'c2', 'vss', 'vss', 'dly_cap2') }}
{{ inv('i2', 'c2', 'doneb') }}
{{ inv('i2b', 'doneb', 'done') }}
* en = NOR(porb, done)
{{ mos('na', 'n', 'en', 'porb', 'vss', 'vss', 'inv_n') }}
{{ mos('nb', 'n', 'en', 'done', 'vss', 'vss', 'inv_n') }}
{{ mos('pa', 'p', 'en1', 'porb', 'vdd', 'vdd', 'inv_p') }}
{{ mos('pb', 'p', 'en', 'done', 'en1', 'vdd', 'inv_p') }}
.ends fuse_ctrl

{% endif %}
* One bit.  The link (rsil) from the sense node fz to the fsrc pad and the reference leg (rppd)
* to vss, each fed by a biasp mirror.  prog: the program switch that pulls fz low while fsrc is
* raised to the program supply.  The comparator is continuous-time (PMOS pair, the sensed nodes
* sit within ~50 mV of vss, NMOS mirror load, NMOS common-source second stage): it has settled
* long before lat, so no kickback can decide; a static latch then samples it and holds the bit
* after the bias is off.  fuse = 1 when the link reads above the reference (blown).
{% for bitname, link_ohm in variants %}
.subckt {{ bitname }} fsrc prog fuse biasp lat latb vdd vss
{{ mos('mf', 'p', 'fzc', 'biasp', 'vdd', 'vdd', 'mir') }}
{{ mos('mr', 'p', 'refc', 'biasp', 'vdd', 'vdd', 'mir') }}
* cascodes, gate at vss: the legs' ends sit within ~50 mV of vss, so without them the mirrors
* would carry the whole supply (3.6 V, over the hv MOS 3.3 V rating); here each takes vdd - VSG
* and the cascode about one VSG
{{ mos('mfc', 'p', 'fz', 'vss', 'fzc', 'vdd', 'casc') }}
{{ mos('mrc', 'p', 'ref', 'vss', 'refc', 'vdd', 'casc') }}
{% if link_ohm is not none %}
* bench only: the link modelled at its band edge, {{ link_ohm }} Ohm
rlink fz fsrc {{ link_ohm }}
{% else %}
xlink fz fsrc vss rsil w={{ p.link.w }}u l={{ p.link.l }}u
{% endif %}
xref ref vss vss rppd w={{ p.ref.w }}u l={{ p.ref.l }}u
xprog fz prog vss vss sg13_hv_nmos w={{ p.prog.w }}u l={{ p.prog.l }}u ng={{ p.prog.ng }}
{{ mos('mt', 'p', 't', 'biasp', 'vdd', 'vdd', 'cmp_tail') }}
* pair: ref on the diode side, so o1 falls and o2 rises when fz is above ref (blown)
{{ mos('m1', 'p', 'a', 'ref', 't', 'vdd', 'cmp_in') }}
{{ mos('m2', 'p', 'o1', 'fz', 't', 'vdd', 'cmp_in') }}
{{ mos('m3', 'n', 'a', 'a', 'vss', 'vss', 'cmp_load') }}
{{ mos('m4', 'n', 'o1', 'a', 'vss', 'vss', 'cmp_load') }}
{{ mos('m5', 'n', 'o2', 'o1', 'vss', 'vss', 'cmp_s2') }}
{{ mos('m6', 'p', 'o2', 'biasp', 'vdd', 'vdd', 'cmp_ld2') }}
* static latch: transparent while lat is low, holds (keeper) once lat is high
{{ mos('t1p', 'p', 't1a', 'o2', 'vdd', 'vdd', 'inv_p') }}
{{ mos('t2p', 'p', 'qb', 'lat', 't1a', 'vdd', 'inv_p') }}
{{ mos('t2n', 'n', 'qb', 'latb', 't1b', 'vss', 'inv_n') }}
{{ mos('t1n', 'n', 't1b', 'o2', 'vss', 'vss', 'inv_n') }}
{{ inv('iq', 'qb', 'fuse') }}
{{ mos('k1p', 'p', 'k1a', 'fuse', 'vdd', 'vdd', 'inv_p') }}
{{ mos('k2p', 'p', 'qb', 'latb', 'k1a', 'vdd', 'inv_p') }}
{{ mos('k2n', 'n', 'qb', 'lat', 'k1b', 'vss', 'inv_n') }}
{{ mos('k1n', 'n', 'k1b', 'fuse', 'vss', 'vss', 'inv_n') }}
.ends {{ bitname }}
{% endfor %}

* The 8-bit read path.  fsrc: the program pad, tied to vss in the application except while
* programming; prog<i>: program switch of bit i.
.subckt estrim_fuse8{{ tag }} vdd vss fsrc {% for i in range(8) %}prog{{ i }} {% endfor %}{% for i in range(8) %}fuse{{ i }} {% endfor %}read_done
xpor read_done por vdd vss fuse_por
xctl por biasp en lat latb read_done vdd vss fuse_ctrl
xbias en biasp vdd vss fuse_bias
{% for i in range(8) %}
xb{{ i }} fsrc prog{{ i }} fuse{{ i }} biasp lat latb vdd vss {{ bits[i] }}
{% endfor %}
.ends estrim_fuse8{{ tag }}
