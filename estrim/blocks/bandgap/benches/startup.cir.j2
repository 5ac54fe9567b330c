{% include '_header.j2' %}
* Three starts, in one session: a slow and a fast supply ramp from zero, and the supply already
* up with the core held in its zero-current state (pg at vdd, ng and every branch at 0) by
* initial conditions; vref must reach its operating point and stay in each (the final value
* is checked against the 1.0 V design value, so a start in a wrong state fails).
vdd_s vs 0 pwl(0 0 {{ t_slow }} {vdd})
vdd_f vf 0 pwl(0 0 {{ t_fast }} {vdd})
vdd_z vz 0 dc {vdd}
xs vs vss vref_s ib_s {{ tc('vs') }} estrim_bandgap
xf vf vss vref_f ib_f {{ tc('vf') }} estrim_bandgap
xz vz vss vref_z ib_z {{ tc('vz') }} estrim_bandgap
vbls ib_s 0 dc {{ vload }}
vblf ib_f 0 dc {{ vload }}
vblz ib_z 0 dc {{ vload }}
.ic v(xz.pg)={{ vdd }} v(xz.ng)=0 v(xz.a)=0 v(xz.b)=0 v(xz.c2)=0 v(xz.x)=0 v(xz.tail)={{ vdd }} v(vref_z)=0 v(xz.sj)=0 v(xz.sp)={{ vdd }}
.control
tran {{ t_stop / 4000 }} {{ t_stop }} uic
wrdata startup.txt v(vref_s) v(vref_f) v(vref_z)
echo "@@ done 1"
.endc
.end
