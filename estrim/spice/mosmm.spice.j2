* Mismatch wrappers for the kit's HV MOS (written by estrim.spice.netlist from pelgrom.json).
* vtmm, u0mm: unit-sigma mismatch of this device (+1 means +1 sigma).
* Mismatch enters as a gate-offset source (threshold) and a width scale (current factor).
* The coefficients are pair coefficients (sigma of a pair difference times sqrt(W*L)),
* fitted to the kit's mos_tt_mismatch Monte Carlo; one device carries 1/sqrt(2) of them.
* A_VT n {{ '%.4g' % p.nmos.avt_mVum }} mV*um, A_beta n {{ '%.4g' % p.nmos.abeta_pctum }} %*um;
* A_VT p {{ '%.4g' % p.pmos.avt_mVum }} mV*um, A_beta p {{ '%.4g' % p.pmos.abeta_pctum }} %*um.
.subckt mosmm_n d g s b w=1u l=1u ng=1 m=1 vtmm=0 u0mm=0
.param sqa = {sqrt(w*l*m)}
.param dvt = {vtmm*{{ '%.5e' % (p.nmos.avt_mVum*1e-9) }}/sqrt(2)/sqa}
.param dbr = {u0mm*{{ '%.5e' % (p.nmos.abeta_pctum*1e-8) }}/sqrt(2)/sqa}
vmm g gi dc {dvt}
xm d gi s b sg13_hv_nmos w={w*(1+dbr)} l={l} ng={ng} m={m}
.ends mosmm_n

.subckt mosmm_p d g s b w=1u l=1u ng=1 m=1 vtmm=0 u0mm=0
.param sqa = {sqrt(w*l*m)}
.param dvt = {vtmm*{{ '%.5e' % (p.pmos.avt_mVum*1e-9) }}/sqrt(2)/sqa}
.param dbr = {u0mm*{{ '%.5e' % (p.pmos.abeta_pctum*1e-8) }}/sqrt(2)/sqa}
vmm g gi dc {-dvt}
xm d gi s b sg13_hv_pmos w={w*(1+dbr)} l={l} ng={ng} m={m}
.ends mosmm_p
