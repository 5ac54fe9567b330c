* estrim bandgap bench: {{ bench }} at {{ label }}
.temp {{ temp }}
{{ libs }}
{{ bandgap }}
.param vdd={{ vdd }}
vdd vdd 0 dc {vdd} ac {{ ac_vdd|default(0) }}
vss vss 0 dc 0
* stands in for the op-amp's bias diode m8 (VGS ~ 0.8 V): the generator's output sees a realistic VDS
vbl ibias 0 dc {{ vload }}
* No option loads the circuit: the 10 GOhm the benches carried from every one of the deck's ~680 nodes
* (rshunt, device-internal nodes included: 1.3 nA from r3's 48 nodes alone against its 5 uA) moved
* VREF by 1.5 mV at 27 C and the typical chord slope by -3.9 ppm/C (tt, code 0: +13.4 without, +9.5
* with); without it every MOS x HBT x RES section at every supply and TC code converges (sweeps from
* 27 C on a reset circuit, nodesets as starting guesses only).
* Newton's tolerance, tighter than the default 1e-3 (an accuracy setting, no aid: nothing is added to
* the circuit): at 1e-3 the drift sweep's points, each started from its neighbour, stopped 40-50 uV
* from the solution a fresh op finds at -40 and 125 C (tt and ss sections); at 1e-4 the two agree to
* the printed digit, and 1e-5 moves no printed digit.
.options reltol=1e-4
