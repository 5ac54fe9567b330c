* estrim bandgap bench: {{ bench }} at {{ label }}
.temp {{ temp }}
{{ libs }}
{{ bandgap }}
.param vdd={{ vdd }}
vdd vdd 0 dc {vdd} ac {{ ac_vdd|default(0) }}
vss vss 0 dc 0
* stands in for the op-amp's bias diode m8 (VGS ~ 0.8 V): the generator's output sees a realistic VDS
vbl ibias 0 dc {{ vload }}
