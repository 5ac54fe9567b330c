* estrim top bench: {{ bench }} at {{ corner.name }}
.temp {{ corner.temp }}
{% if aids %}
* Simulator aids, held by tests/test_sim_aids.py (a power-up with and without them, figures within
* their stated tolerances): 1 TOhm from every node to ground, invisible at these impedances (pA), keeps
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
* No read current here: in this bench it moves with the time-step aids and the integration method (peak
* 0.53 against 0.79 mA, average over the read 0.41 against 0.51 mA at tt_27C_3v3, with and without);
* the read's current is the fuse block's row (current per bit), on its own bench without aids.
{% for i in range(8) %}
let b{{ i }} = v(x1.f{{ i }})[length(v(x1.f{{ i }})) - 1]
echo "@@ r{{ r }}_b{{ i }} $&b{{ i }}"
{% endfor %}
echo "@@ r{{ r }}_off $&off"
echo "@@ r{{ r }}_idd $&idd"
echo "@@ r{{ r }}_tdone $&tdone"
echo "@@ r{{ r }}_vref $&vrefa"
echo "@@ r{{ r }}_vrefpp $&vrefpp"
echo "@@ r{{ r }}_vospp $&vospp"
{% if wave %}
* kept for the datasheet's read-timing plot
wrdata wave{{ r }}.txt v(vdd) v(read_done) {% for i in range(8) %}v(x1.f{{ i }}) {% endfor %}v(x1.vref) v(x1.ibias) vos i(vdd)
{% endif %}
destroy all
{% endfor %}
.endc
.end
