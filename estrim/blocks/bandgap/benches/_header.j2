* estrim bandgap bench: {{ bench }} at {{ label }}
.temp {{ temp }}
{{ libs }}
{{ bandgap }}
.param vdd={{ vdd }}
vdd vdd 0 dc {vdd} ac {{ ac_vdd|default(0) }}
vss vss 0 dc 0
* stands in for the op-amp's bias diode m8 (VGS ~ 0.8 V): the generator's output sees a realistic VDS
vbl ibias 0 dc {{ vload }}
* 10 GOhm from every node to ground (0.1 nA at vref, 2e-5 of a leg current), as a netlist option so
* that it survives `reset`: without it Newton finds a singular matrix in the rppd internal nodes at
* -40 C, and after a reset (Monte Carlo) it converged to a false point (vref 0.67 V, a - b = 33 mV).
.options rshunt=1e10
