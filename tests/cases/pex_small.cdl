* The layout's devices behind tests/cases/pex_small.spice, as a CDL.
.SUBCKT small inp out vdd vss
M1 n2 inp vss vss sg13_hv_nmos W=2u L=1u ng=1 m=1
M2 n2 n2 vdd vdd sg13_hv_pmos W=2u L=1u ng=1 m=1
R1 n2 nz vss rppd w=1u l=10u m=1
C1 nz out cap_cmim w=10u l=10u m=1
.ENDS
