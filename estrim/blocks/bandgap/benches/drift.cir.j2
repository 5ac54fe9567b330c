{% include '_header.j2' %}
* One session: every temperature, and at each the supply swept from 3.3 V down to 2.7 V and up to 3.6 V.
* A DC sweep carries its solution from point to point: a plain op from scratch at 2.7 V and -40 C
* does not converge with this loop, the continuation from 3.3 V does.
x1 vdd vss vref ibias estrim_bandgap
* A convergence aid near the intended state; whether the circuit reaches it from zero is the start-up bench's job.
.nodeset v(x1.a)=0.65 v(x1.b)=0.65 v(vref)=1.0 v(x1.ng)=0.85 v(x1.sj)=0
.control
* 10 GOhm from every node to ground (0.1 nA at vref, 2e-5 of the leg current): without it Newton
* finds a singular matrix in the rppd internal nodes on the first point of a sweep at -40 C.
option rshunt=1e10
{% set quants = [('vref', 'v(vref)'), ('iout', 'i(vbl)'), ('idd', 'i(vdd)')] %}
{% for n in nodes %}{% set _ = quants.append(('node_' ~ n|replace('.', '_'), 'v(' ~ n ~ ')')) %}{% endfor %}
{% for t in temps %}
option temp={{ t }}
dc vdd 3.3 2.7 -0.1
{% for idx in (6, 0) %}
{% for k, e in quants %}
let q = {{ e }}[{{ idx }}]
echo "@@ {{ k }} $&q"
{% endfor %}
{% endfor %}
dc vdd 3.3 3.6 0.1
{% for k, e in quants %}
let q = {{ e }}[3]
echo "@@ {{ k }} $&q"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
