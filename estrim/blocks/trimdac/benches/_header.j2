* estrim trimdac bench: {{ bench }} at {{ corner.name }}
.temp {{ corner.temp }}
* Offsets are read off v(out) near vdd/2, where the default reltol (1e-3) lets an op stop 1.6 mV from
* its solution: at tt_125C_3v3 and ss_125C_3v3 the code sweep then showed DNL 1.1 and 1.5 LSB (code 9
* at 1.89 and 2.39 mV); at 1e-4 the same sweeps give 0.02 and 0.05 LSB (1e-5 did not converge in 10 min)
.options reltol=1e-4
{{ corner.lib_lines() }}
{{ dut }}
.param vdd={{ corner.vdd }} vcm={{ corner.vdd / 2 }} ibias={{ ibias }}
{% for k in range(6) %}
.param c{{ k }}=0
{% endfor %}
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
{{ bias|default('ib vdd ibias dc {ibias}') }}
{{ bias_cards|default('') }}
vcm cm 0 dc {vcm}
* the fuse lines: ideal logic levels (the fuse read path drives them in the top level)
{% for k in range(6) %}
vt{{ k }} t{{ k }} 0 dc {c{{ k }}*vdd}
{% endfor %}
* unity-gain buffer: offset = v(out) - v(cm)
x1 cm out out vdd vss ibias n1 n2 estrim_opamp_trim
* the DAC on its own (equal) supply so its current is measured alone
vddd vddd 0 dc {vdd}
xd vddd vss ibias n1 n2 t0 t1 t2 t3 t4 t5 estrim_trimdac
* Starting guesses only (released after the first iteration): without them every op falls back
* to gmin stepping through the DAC's high-impedance nodes and takes ~1 s instead of ~0.1 s.
.nodeset v(n1)={{ '%.3f' % (corner.vdd - 1.05) }} v(n2)={{ '%.3f' % (corner.vdd - 1.05) }} v(out)={{ '%.3f' % (corner.vdd / 2) }} v(x1.tail)={{ '%.3f' % (corner.vdd / 2 - 0.9) }} v(ibias)=0.8 v(xd.pd)={{ '%.3f' % (corner.vdd - 0.95) }} v(xd.isum)={{ '%.3f' % (corner.vdd - 1.05) }}
