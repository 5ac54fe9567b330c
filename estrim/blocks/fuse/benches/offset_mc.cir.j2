* estrim fuse comparator offset at {{ fc.name }}: one bit cell and the bias, sense on, link an ideal
* {{ '%.4g' % r_link }} Ohm (bench only).  The link's bottom end (fsrc) is swept: the link is fed by a current
* source, so v(fz) moves with v(fsrc) one for one and the flip point is the differential the cell needs.
* offset = flip point with the kit's {{ 'mismatch libraries, fixed seed' if mc else 'nominal models' }}.
.temp {{ fc.temp }}
{{ libs }}
{{ fuse }}
vdd vdd 0 dc {{ fc.vdd }}
ven en 0 dc {{ fc.vdd }}
vfs fs 0 dc 0
xbias en biasp vdd 0 fuse_bias
* lat low, latb high: the latch is transparent and q follows the comparator
xc fs 0 q biasp 0 vdd vdd 0 {{ bitname }}
.control
{% if mc %}
setseed {{ seed }}
let run = 0
while run < {{ n_runs }}
  reset
  dc vfs {{ sweep[0] }} {{ sweep[1] }} {{ sweep[2] }}
  meas dc vf when v(xc.o2)={{ fc.vdd / 2 }} cross=1
  echo "@@ vf $&vf"
  destroy all
  let run = run + 1
end
{% else %}
dc vfs {{ sweep[0] }} {{ sweep[1] }} {{ sweep[2] }}
meas dc vf when v(xc.o2)={{ fc.vdd / 2 }} cross=1
echo "@@ vf $&vf"
{% endif %}
.endc
.end
