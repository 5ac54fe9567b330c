{% include '_header.j2' %}
* One session, one `dc temp` sweep per supply and direction: from 27 C down to -40 C and from 27 C up
* to 125 C in 1 C steps, each point starting from its neighbour's solution.  Each sweep runs on a
* reset circuit (after the other sweep the circuit still held its -40 C state) and starts afresh from
* junction guesses and the nodesets below, and 27 C is where that converges at every section and
* code; both sweeps report their 27 C point, which must agree (check.screen_sweeps).  `op`/`dc vdd`
* runs at -40 C or 92 C from scratch were once seen to fail or land Newton in a false point (q2 VBE
* 35 mV low, vref 1.19 V); every point is held against the regulated point (check.screen_sweeps).  One deck per supply: the nodesets follow vdd.
* Reported: the down sweep (27 .. -40 C), then the up sweep (27 .. 125 C).
x1 vdd vss vref ibias {{ tc('vdd') }} estrim_bandgap
{% include '_nodeset.j2' %}
.control
{% set quants = [('vref', 'v(vref)'), ('iout', 'i(vbl)'), ('idd', 'i(vdd)')] %}
{% for n in nodes %}{% set _ = quants.append(('node_' ~ n|replace('.', '_'), 'v(' ~ n ~ ')')) %}{% endfor %}
{% for sweep in ('27 -40 -1', '27 125 1') %}
reset
dc temp {{ sweep }}
let i = 0
while i < length(v(vref))
{% for k, e in quants %}
  let q = {{ e }}[i]
  echo "@@ {{ k }} $&q"
{% endfor %}
  let i = i + 1
end
destroy all
{% endfor %}
.endc
.end
