* A small extracted netlist in the form Magic's ext2spice writes with extresist on (test input written
* for estrim.signoff.pex): an NMOS, a PMOS, an rppd between n2 and nz, a MIM capacitor from nz to
* out, wire resistances within each net, and the rppd body a_100_200# reached only through capacitors.

.subckt small_flat inp out vdd vss
+ n2 nz
X0 n2.t0 inp.t0 vss.t0 vss.t1 sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1u
X1 n2.t1 n2.t2 vdd.t0 vdd.t1 sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=1u
X2 nz.t0 n2.t3 vss.t2 rppd l=10u w=1u
X3 nz.t1 out.t0 cap_cmim w=10u l=10u
R0 n2.t0 n2.n0 12.5
R1 n2.n0 n2.t1 3.25
R2 n2.n0 n2.t2 0.75
R3 n2.n0 n2.t3 8.125
R4 n2 n2.n0 0.0445
R5 nz.t0 nz.t1 21.7
R6 nz nz.t0 0.05
R7 vss.t0 vss.t1 1.5
R8 vss vss.t0 0.25
R9 vss.t2 vss 2.5
R10 vdd.t0 vdd.t1 1.25
R11 vdd vdd.t0 0.5
R12 inp inp.t0 4.5
R13 out out.t0 0.75
C0 n2 inp 1.25f
C1 a_100_200# out 0.04f
C2 nz a_100_200# 0.12f
C3 n2 vss 2.5f
C4 a_100_200# vss 4.0f $ **FLOATING
C5 out vss 0.5f
C6 nz vss 0.8f
.ends
