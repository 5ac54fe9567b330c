* estrim_top: the subsystem.  The bandgap's generator sources the op-amp's bias into ibias (the
* op-amp's diode m8, which the trim DAC mirrors too); the fuse read path decides at power-on and
* holds fuse0..fuse5 on the DAC's code lines (t5 the sign, t0..t4 the magnitude, all intact = code 0);
* fuse6 and fuse7 trim the bandgap's TC (its tc0/tc1: which R1 tap the core senses; all intact =
* code 0, the typical section's code): read and latched, brought to no pin (specs/top.toml).
* fsrc is the program pad (tied to vss in use), prog<i> the program switch of link i.
.subckt estrim_top {{ pins|join(' ') }}
xbg vdd vss vref ibias f6 f7 estrim_bandgap
xfuse vdd vss fsrc {% for i in range(8) %}prog{{ i }} {% endfor %}{% for i in range(8) %}f{{ i }} {% endfor %}read_done {{ fuse_cell }}
xdac vdd vss ibias n1 n2 f0 f1 f2 f3 f4 f5 estrim_trimdac
xop inp inn out vdd vss ibias n1 n2 estrim_opamp_trim
.ends estrim_top
