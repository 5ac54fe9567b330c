* estrim fuse read path (issue 5), sizes from params.json (estrim.blocks.fuse.size).
* Only kit devices (sg13_hv_nmos/pmos, rsil, rppd).  The comparators' mismatch comes from the kit's
* own _mismatch libraries in the Monte Carlo bench, so the devices are the kit's directly.
{% set d = p.devices %}
{% macro mos(name, type, dr, g, s, b, dev, m=None) -%}
x{{ name }} {{ dr }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ type }}mos w={{ d[dev].w }}u l={{ d[dev].l }}u ng=1 m={{ m or d[dev].m }}
{%- endmacro %}
{% macro linv(name, a, y) -%}
{{ mos(name ~ 'n', 'n', y, a, 'vss', 'vss', 'inv_n') }}
{{ mos(name ~ 'p', 'p', y, a, 'vddl', 'vdd', 'inv_p') }}
{%- endmacro %}

{% if shared %}
* Supply domains.  The brief's supply reaches 3.6 V, above the hv MOS rating (3.3 V on |VDS|, |VGS|,
* |VGD|), so no device is given the whole supply:
*  - vdd domain: the sense bias, legs and comparator stages, whose stacks share the supply; every
*    current leg from biasp that can see a node near vss has a cascode (gate on vss in the sense
*    legs as before, on vssh elsewhere);
*  - vddl (vdd less one PMOS diode drop, about 0.4 .. 0.9 V) feeds every switching gate: logic,
*    latches, the POR's logic, the controller;
*  - the outputs (fuse<i>, read_done) swing the whole supply through fuse_lvl, a level shifting
*    driver whose devices are stacked with cascodes on vddl (NMOS) and vssh (PMOS).
* fuse_rail: vdd - pd (PMOS diode) - vddl - lim (long PMOS in series, gates on vss) - vssh - nd
* (NMOS diode) - vss.  One always-on branch of well under 1 uA sets both rails (it is in the idle
* current); vddl carries only switching charge and leakage, vssh only cascode gates (cs holds it).
* cl decouples vddl (100 um2): without it the transient stalled at the POR trip (ff); a 400 um2 one
* stalled it at the latch edges.
.subckt fuse_rail vdd vddl vssh vss
{% if fault == 'rail_short' %}
* planted fault: the rail's diode turned into a switch (gate on vss), vddl ~ vdd
{{ mos('pd', 'p', 'vddl', 'vss', 'vdd', 'vdd', 'rail_pd') }}
{% else %}
{{ mos('pd', 'p', 'vddl', 'vddl', 'vdd', 'vdd', 'rail_pd') }}
{% endif %}
{% for i in range(p.rail.n_lim) %}
{{ mos('lim%d' % i, 'p', 'vssh' if i == p.rail.n_lim - 1 else 'rl%d' % (i + 1), 'vss', 'vddl' if i == 0 else 'rl%d' % i, 'vdd', 'rail_lim') }}
{% endfor %}
{{ mos('nd', 'n', 'vssh', 'vssh', 'vss', 'vss', 'rail_nd') }}
{{ mos('cl', 'n', 'vss', 'vddl', 'vss', 'vss', 'dly_cap') }}
{{ mos('cs', 'n', 'vss', 'vssh', 'vss', 'vss', 'dly_cap2') }}
.ends fuse_rail

* fuse_lvl: out = a, 0 .. vdd, for a (vddl logic) and its complement ab.  Every device is stacked
* with a cascode: NMOS ones gated by vddl (their middle node stays below vddl), PMOS ones by vssh
* (their low node stays above vssh).  a high: ng pulls g down to about vssh + |Vtp| (through ngc,
* pgc), po drives out to vdd, and with w1 high pk lets go.  a low: no pulls out to vss against the
* weak po; w1 follows out down, pk turns on and lifts g to vdd, po is off.  No static current.
* g is also a port: vdd while a is low, near vssh + |Vtp| while a is high (a PMOS gate drive).
.subckt fuse_lvl a ab out g vdd vddl vssh vss
{{ mos('ng', 'n', 'gy', 'a', 'vss', 'vss', 'inv_n') }}
{{ mos('ngc', 'n', 'gx', 'vddl', 'gy', 'vss', 'inv_n') }}
{{ mos('pgc', 'p', 'gx', 'vssh', 'g', 'vdd', 'inv_p') }}
{{ mos('pk', 'p', 'g', 'w1', 'vdd', 'vdd', 'keep') }}
{{ mos('po', 'p', 'w1', 'g', 'vdd', 'vdd', 'keep') }}
{{ mos('pc', 'p', 'out', 'vssh', 'w1', 'vdd', 'inv_p') }}
{{ mos('nc', 'n', 'out', 'vddl', 'w2', 'vss', 'inv_n') }}
{{ mos('no', 'n', 'w2', 'ab', 'vss', 'vss', 'inv_n') }}
.ends fuse_lvl

* Sense bias: diode mb carries (vdd - VSG)/Rb while en is high; with en low the switch opens
* and mpu holds biasp at vdd, so every mirror fed from biasp (sense legs, comparators) is off.
* msc keeps the switch ms below vddl when the string floats up with the bias off.  mpu's gate
* comes from en through fuse_lvl's g (vdd while en is high, near vssh + |Vtp| while low).
* biasn: an NMOS diode fed from biasp (the delay legs' 1/16 of the leg current) for the
* controller's delay sinks; off (at vss) with the bias.
.subckt fuse_bias en biasp biasn vdd vddl vssh vss
* the supply domains' rails (drawn in this block)
xrail vdd vddl vssh vss fuse_rail
{{ mos('mb', 'p', 'biasp', 'biasp', 'vdd', 'vdd', 'mir') }}
xrb biasp nb vss rppd w={{ p.bias_r.w }}u l={{ p.bias_r.l }}u
{{ mos('msc', 'n', 'nb', 'vddl', 'nbs', 'vss', 'sw') }}
{{ mos('ms', 'n', 'nbs', 'en', 'vss', 'vss', 'sw') }}
{{ linv('ie', 'en', 'enb') }}
xle enb en enh enz vdd vddl vssh vss fuse_lvl
{{ mos('mpu', 'p', 'biasp', 'enz', 'vdd', 'vdd', 'sw') }}
{{ mos('mbn', 'p', 'bnc', 'biasp', 'vdd', 'vdd', 'dly_lim') }}
{{ mos('mbnc', 'p', 'biasn', 'vssh', 'bnc', 'vdd', 'dly_lim') }}
{{ mos('mnd', 'n', 'biasn', 'biasn', 'vss', 'vss', 'dly_n') }}
.ends fuse_bias

* Power-on reset: supply-level detector.  An rppd divider ({{ p.por.n_seg }} segment lengths, tap x
* {{ p.por.n_seg - p.por.n_top }} of them above the foot) on vdd feeds an NMOS (i1n) against a long PMOS pull-up (gate at vss)
* on vddl: xb falls once the tap reaches about one NMOS threshold, at vdd ~ Vthn * {{ p.por.n_seg }}/{{ p.por.n_seg - p.por.n_top }}.
* Every node of the divider has a resistive path at any supply: none is left to junction leakage.
* The divider and i1n sit on foot switches (s0, s1, on while done is low): at a few hundred mV of
* supply the weak feet lift the tap and i1n's source together, so i1n cannot pull xb down and
* release por early.  After the read (done high) the foot and the pull-up are cut (no static current) and
* i1h holds xb low, so por stays high.  por is low while vdd is below the trip.
* With the foot cut the divider floats up to vdd: s0c (gate vddl) keeps s0 below vddl and the pass
* xg (gate vddl) hands i1n the tap below vddl.
.subckt fuse_por done por vdd vddl vss
* two resistors, not {{ p.por.n_seg }}: a chain of short rppd segments left nodes the transient stalled on (and
* a node between two resistors with nothing else on it stalled it at the trip)
xr1 vdd x vss rppd w={{ p.por.seg.w }}u l={{ p.por.seg.l * p.por.n_top }}u
xr2 x xf vss rppd w={{ p.por.seg.w }}u l={{ p.por.seg.l * (p.por.n_seg - p.por.n_top) }}u
* cx: an off PMOS drain on the tap (|VDS| = vdd - x, at most 13/21 vdd): with only the two resistors and gates on it
* the transient stalled on x at the trip and at the cut (every corner, both ramps)
{{ mos('cx', 'p', 'x', 'vdd', 'vdd', 'vdd', 'inv_p') }}
{{ mos('s0c', 'n', 'xf', 'vddl', 'xfs', 'vss', 'sw') }}
{{ mos('s0', 'n', 'xfs', 'doneb', 'vss', 'vss', 'sw') }}
{{ mos('xg', 'n', 'x', 'vddl', 'xl', 'vss', 'sw') }}
{{ linv('idn', 'done', 'doneb') }}
* hysteresis: once por rises, hyn doubles i1n and lowers the trip: on a slow ramp xb would otherwise
* linger near mid-supply and por with it (the controller then half-starts).
{{ mos('hyn', 'n', 'xb', 'xl', 'xh', 'vss', 'por_inv_n') }}
{{ mos('hys', 'n', 'xh', 'por', 'xn', 'vss', 'sw') }}
{{ mos('i1n', 'n', 'xb', 'xl', 'xn', 'vss', 'por_inv_n') }}
* i1n's own foot, driven like s0: sharing the divider's foot left a path vdd-divider-i1n-i1h after the read
{{ mos('s1', 'n', 'xn', 'doneb', 'vss', 'vss', 'sw') }}
{{ mos('i1p', 'p', 'xb', 'vss', 'xp', 'vdd', 'por_inv_p') }}
{{ mos('i1s', 'p', 'xp', 'done', 'vddl', 'vdd', 'sw') }}
{{ mos('i1h', 'n', 'xb', 'done', 'vss', 'vss', 'sw') }}
* xb held to vddl by a capacitor while a fast ramp outruns the weak pull-up: no early por glitch
{{ mos('cxb', 'p', 'vddl', 'xb', 'vddl', 'vdd', 'dly_cap') }}
{{ linv('i2', 'xb', 'por') }}
.ends fuse_por

* Read controller (vddl logic).  por high starts the sense (en, the bias on).  c1, precharged to
* vddl while por is low, is discharged by a biasn sink (l1); lat rises when c1 crosses the inverter
* threshold: the delay C*(vddl/2)/I tracks the supply in numerator and denominator.  c2, held at
* vddl until lat, is then discharged the same way (l2 behind the switch t2, gate lat); done follows
* and ends the sense.  Both steps hold themselves (NMOS keepers to vss) so the floating capacitors
* cannot reopen the bit latches once the bias is off; por low clears them.  lat's keeper is weak (a
* few uA): a strong one closes a loop fast enough to swing lat rail to rail in well under a ns, an
* edge the bit latches then see while both their paths conduct.  The sinks pull to vss, so no leg
* pushes current into vddl.
.subckt fuse_ctrl por biasn en lat latb done read_done vdd vddl vssh vss
{{ linv('ip', 'por', 'porb') }}
{{ mos('r1', 'p', 'c1', 'por', 'vddl', 'vdd', 'sw') }}
{{ mos('l1', 'n', 'c1', 'biasn', 'vss', 'vss', 'dly_n') }}
{{ mos('k1', 'n', 'c1', 'lat', 'vss', 'vss', 'keep') }}
* the delay capacitors hang from vddl (PMOS gates): at power-up they carry c1, c2 up with vddl,
* the reset state, before r1, r2 can conduct
{{ mos('c1', 'p', 'vddl', 'c1', 'vddl', 'vdd', 'lat_cap') }}
{{ linv('i1', 'c1', 'lat') }}
{{ linv('i1b', 'lat', 'latb') }}
{{ mos('r2', 'p', 'c2', 'lat', 'vddl', 'vdd', 'sw') }}
{{ mos('l2', 'n', 'c2', 'biasn', 'm2', 'vss', 'dly_n') }}
{{ mos('t2', 'n', 'm2', 'lat', 'vss', 'vss', 'sw') }}
* strong keeper here: done turns the bias off and with it c2's sink, so the keeper must
* take over at once or c2 would stall at the inverter threshold
{{ mos('k2', 'n', 'c2', 'done', 'k2s', 'vss', 'sw') }}
* the keeper lets go while por is low, so r2 alone resets c2 (no fight of two switches)
{{ mos('k2e', 'n', 'k2s', 'por', 'vss', 'vss', 'sw') }}
{{ mos('c2', 'p', 'vddl', 'c2', 'vddl', 'vdd', 'dly_cap2') }}
{{ linv('i2', 'c2', 'done') }}
{{ linv('i2b', 'done', 'doneb') }}
* en = NOR(porb, done)
{{ mos('na', 'n', 'en', 'porb', 'vss', 'vss', 'inv_n') }}
{{ mos('nb', 'n', 'en', 'done', 'vss', 'vss', 'inv_n') }}
{{ mos('pa', 'p', 'en1', 'porb', 'vddl', 'vdd', 'inv_p') }}
{{ mos('pb', 'p', 'en', 'done', 'en1', 'vdd', 'inv_p') }}
xo done doneb read_done dg vdd vddl vssh vss fuse_lvl
.ends fuse_ctrl

{% endif %}
* One bit.  The link (rsil) from the sense node fz to the fsrc pad and the reference leg (rppd)
* to vss, each fed by a biasp mirror.  prog: the program switch that pulls fz low while fsrc is
* raised to the program supply.  The comparator is continuous-time (PMOS pair, the sensed nodes
* sit within ~50 mV of vss, NMOS mirror load, NMOS common-source second stage): it has settled
* long before lat, so no kickback can decide; a static latch (vddl) then samples it and holds the bit
* after the bias is off.  fuse = 1 when the link reads above the reference (blown).
{% for bitname, link_ohm in variants %}
.subckt {{ bitname }} fsrc prog fuse biasp lat latb done vdd vddl vssh vss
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
{% if fault == 'ref_open' %}
* planted fault: the reference leg opened
xref refx vss vss rppd w={{ p.ref.w }}u l={{ p.ref.l }}u
{% else %}
xref ref vss vss rppd w={{ p.ref.w }}u l={{ p.ref.l }}u
{% endif %}
xprog fz prog vss vss sg13_hv_nmos w={{ p.prog.w }}u l={{ p.prog.l }}u ng={{ p.prog.ng }}
{{ mos('mt', 'p', 't', 'biasp', 'vdd', 'vdd', 'cmp_tail') }}
* pair: ref on the diode side, so o1 falls and o2 rises when fz is above ref (blown)
{{ mos('m1', 'p', 'a', 'ref', 't', 'vdd', 'cmp_in') }}
{{ mos('m2', 'p', 'o1', 'fz', 't', 'vdd', 'cmp_in') }}
{{ mos('m3', 'n', 'a', 'a', 'vss', 'vss', 'cmp_load') }}
{{ mos('m4', 'n', 'o1', 'a', 'vss', 'vss', 'cmp_load') }}
* second stage: m6's current through its cascode m6c (gate vssh) into o2; m5 pulls o2l and, through
* m5c (gate vddl), o2: the latch reads o2l, which stays within vddl; rs restores o2l to vddl when
* high (without it o2l would stop a threshold below vddl and leave t1p half on)
{{ mos('m5', 'n', 'o2l', 'o1', 'vss', 'vss', 'cmp_s2') }}
{{ mos('m5c', 'n', 'o2', 'vddl', 'o2l', 'vss', 'cmp_s2') }}
{{ mos('m6', 'p', 'o2m', 'biasp', 'vdd', 'vdd', 'cmp_ld2') }}
{{ mos('m6c', 'p', 'o2', 'vssh', 'o2m', 'vdd', 'cmp_ld2') }}
{{ mos('rs', 'p', 'o2l', 'qb', 'rse', 'vdd', 'keep') }}
{{ mos('rsd', 'p', 'rse', 'done', 'vddl', 'vdd', 'inv_p') }}
* after the read (done) the restorer lets go and ro grounds o2l, and with it o2 through m5c: left
* floating, o2 was kicked above vdd when the bias turned off (3.80 V at 3.6 V before the rails)
{{ mos('ro', 'n', 'o2l', 'done', 'vss', 'vss', 'inv_n') }}
* static latch: transparent while lat is low, holds (keeper) once lat is high
{{ mos('t1p', 'p', 't1a', 'o2l', 'vddl', 'vdd', 'inv_p') }}
{{ mos('t2p', 'p', 'qb', 'lat', 't1a', 'vdd', 'inv_p') }}
{{ mos('t2n', 'n', 'qb', 'latb', 't1b', 'vss', 'inv_n') }}
{{ mos('t1n', 'n', 't1b', 'o2l', 'vss', 'vss', 'inv_n') }}
{{ linv('iq', 'qb', 'q') }}
{{ mos('k1p', 'p', 'k1a', 'q', 'vddl', 'vdd', 'inv_p') }}
{{ mos('k2p', 'p', 'qb', 'latb', 'k1a', 'vdd', 'inv_p') }}
{{ mos('k2n', 'n', 'qb', 'lat', 'k1b', 'vss', 'inv_n') }}
{{ mos('k1n', 'n', 'k1b', 'q', 'vss', 'vss', 'inv_n') }}
xo q qb fuse og vdd vddl vssh vss fuse_lvl
.ends {{ bitname }}
{% endfor %}

* The 8-bit read path.  fsrc: the program pad, tied to vss in the application except while
* programming; prog<i>: program switch of bit i.
.subckt estrim_fuse8{{ tag }} vdd vss fsrc {% for i in range(8) %}prog{{ i }} {% endfor %}{% for i in range(8) %}fuse{{ i }} {% endfor %}read_done
xpor done por vdd vddl vss fuse_por
xctl por biasn en lat latb done read_done vdd vddl vssh vss fuse_ctrl
xbias en biasp biasn vdd vddl vssh vss fuse_bias
{% for i in range(8) %}
xb{{ i }} fsrc prog{{ i }} fuse{{ i }} biasp lat latb done vdd vddl vssh vss {{ bits[i] }}
{% endfor %}
.ends estrim_fuse8{{ tag }}
