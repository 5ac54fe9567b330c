* estrim top bench: {{ bench }} at {{ corner.name }}
.temp {{ corner.temp }}
{% if aids %}
* Simulator aids, held by tests/test_sim_aids.py and, for the read window's current, by
* tests/test_supply_current.py (a power-up with and without them, figures within their stated
* tolerances): 1 TOhm from every node to ground, invisible at these impedances (pA), keeps
* nodes that a switching edge leaves with no DC path (bias and start-up nodes of the bandgap) from
* stalling the time step
.options rshunt=1e12
* and 30 fF from every node, about the wiring capacitance of a short route: without it the bandgap's
* start-up nodes (pg, b, q1) stalled the time step during the ramp in one power-up in three at ff/-40 C
.options cshunt=3e-14
{% endif %}
* the fuse latches and the POR decide in single edges: at the default reltol a bit latch was seen to
* jump to its other state in one step (the fuse block's own bench runs at 1e-4 for the same reason)
.options reltol=1e-4
{{ corner.lib_lines(mismatch=mismatch) }}
{{ dut }}
.param vdd={{ corner.vdd }} vcm={{ corner.vdd / 2 }} tramp={{ t_ramp }}
{% for i in range(8) %}
.param rl{{ i }}={{ links_intact }}
{% endfor %}
* supply and common mode ramp together from zero: the POR, the bandgap's start-up and the read all
* happen inside this one transient, as on the product.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vcm inp 0 pwl(0 0 {tramp} {vcm})
* unity-gain buffer: offset = v(out) - v(inp); fsrc and the program switches tied off as in use
x1 vdd 0 inp out out 0 {% for i in range(8) %}0 {% endfor %}read_done estrim_top
cl out 0 {{ c_load }}
.control
set noaskquit
{% for run in runs %}
{% set r = loop.index0 %}
* run {{ r }}: {{ run.label }}
{% for i in range(8) %}
alterparam rl{{ i }} = {{ run.links[i] }}
{% endfor %}
* the kit's _mismatch libraries draw at reset: the same seed, the same part
{% for opt in retries %}
{% if not loop.first %}
* the transient stopped short on a collapsed time step: the same part again, supply ramp {{ opt }} s
* (one that ran into the point cap is not retried: it was not settling, whatever the ramp)
if tend < {{ t_stop * 0.999 }} & npts < {{ max_points }}
destroy all
alterparam tramp = {{ opt }}
{% endif %}
{% if mismatch %}
setseed {{ run.seed }}
{% endif %}
reset
* a cap on accepted time points: a power-up that does not settle (a start-up relaxing, a node
* ringing) would otherwise crawl through thousands of tiny steps; capped, it stops short and is
* counted unsettled
stop after {{ max_points }}
tran {{ t_step }} {{ t_stop }} 0 {{ t_max }}
delete all
let tend = time[length(time) - 1]
let npts = length(time)
let attempt = {{ loop.index0 }}
{% if not loop.first %}
alterparam tramp = {{ t_ramp }}
end
{% endif %}
{% endfor %}
echo "@@ r{{ r }}_attempt $&attempt"
echo "@@ r{{ r }}_tend $&tend"
echo "@@ r{{ r }}_npts $&npts"
let vos = v(out) - v(inp)
meas tran off avg vos from={{ t_stop - t_avg }} to={{ t_stop }}
meas tran idd avg i(vdd) from={{ t_stop - t_avg }} to={{ t_stop }}
meas tran vrefa avg v(x1.vref) from={{ t_stop - t_avg }} to={{ t_stop }}
meas tran vrefpp pp v(x1.vref) from={{ t_stop - t_avg }} to={{ t_stop }}
meas tran vospp pp vos from={{ t_stop - t_avg }} to={{ t_stop }}
meas tran tdone when v(read_done)={{ corner.vdd / 2 }} rise=1
* The fuse read window: POR release (the fuse path's por rising through vdd/2, which turns its sense
* bias on) to read_done rising through vdd/2 (which turns it off).  The supply current over it, average
* and peak (i(vdd) is negative into the part: the peak is its minimum).  The window overlaps the supply
* ramp (POR releases at 1.9-2.1 V of supply at the short corners).  The aids above move these figures
* more than the others: measured with and without them (links 0x25, no mismatch), the average by 4.6 %
* at ss_125C_2v7 and 8.7 % at tt_27C_3v3 (6 us ramp), the peak (a spike 2-5 ns wide at half height in
* the nominal power-ups) by 3.7 % and 25 %.  With the aids in place, reltol 1e-5, a 10 ns step cap or
* gear moved neither by more than 0.5 % (tt_27C_3v3, ff_m40C_3v6).
meas tran tpor when v(x1.xfuse.por)={{ corner.vdd / 2 }} rise=1
meas tran rdavg avg i(vdd) from=tpor to=tdone
meas tran rdpk min i(vdd) from=tpor to=tdone
{% for i in range(8) %}
let b{{ i }} = v(x1.f{{ i }})[length(v(x1.f{{ i }})) - 1]
echo "@@ r{{ r }}_b{{ i }} $&b{{ i }}"
{% endfor %}
echo "@@ r{{ r }}_off $&off"
echo "@@ r{{ r }}_idd $&idd"
echo "@@ r{{ r }}_tdone $&tdone"
echo "@@ r{{ r }}_tpor $&tpor"
echo "@@ r{{ r }}_rdavg $&rdavg"
echo "@@ r{{ r }}_rdpk $&rdpk"
echo "@@ r{{ r }}_vref $&vrefa"
echo "@@ r{{ r }}_vrefpp $&vrefpp"
echo "@@ r{{ r }}_vospp $&vospp"
{% if wave %}
* kept for the datasheet's read-timing plot; por last, for the read window's edges (tests)
wrdata wave{{ r }}.txt v(vdd) v(read_done) {% for i in range(8) %}v(x1.f{{ i }}) {% endfor %}v(x1.vref) v(x1.ibias) vos i(vdd) v(x1.xfuse.por)
{% endif %}
destroy all
{% endfor %}
.endc
.end
