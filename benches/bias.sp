* bias bench: the bias block against its contract, and over supply
*=====================================================================
* bias.sp  bias block against the contract and over supply
*=====================================================================
.include benches/lib/ideal_bias.inc

*--- supplies and power-down ------------------------------------------
vdd   vdd   0 {vdd}
vddl  vddl  0 {vdd}
vddi  vddi  0 {vdd}
* Edges of 1 us, KLU and a largest step of 0.1 us: with faster edges and free steps the release
* stopped now and then on "timestep too small" at vbp.
vpd   pd    0 pwl(0 0      150u 0      151u {vdd} 300u {vdd} 301u 0)
vpdb  pdb   0 pwl(0 {vdd}  150u {vdd}  151u 0     300u 0     301u {vdd})

xb    vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias

*--- loads ------------------------------------------------------------
* Each mirror's drain is held at its own gate, so its current is the diode's with no DIBL error.
xlp   dlp  vbp  vddl vddl sg13_lv_pmos w=1u l=4u
elp   dlp  0    vbp  0    1
xln   dln  vbn  0    0    sg13_lv_nmos w=1u l=4u
eln   dln  0    vbn  0    1
xgp   dgp  vbp  vddl vddl sg13_lv_pmos w=1u l=4u m=12       ; core units, OTA mirrors
vgp   dgp  0    0.5
xgn   dgn  vbn  0    0    sg13_lv_nmos w=1u l=4u m=6
vgn   vddl dgn  0.5
cvcm  vcm  0    2p                                            ; modulator's reservoir

*--- contract copy ----------------------------------------------------
xi    vddi 0 vbpi vbni vbpci vbnci vcmi ideal_bias

*--- supply sweep: a second bias, 1.08 V to 1.32 V --------------------
* The supply is held at 1.08 V until 140 us, ramped to 1.32 V by 200 us and held. A unit PMOS
* into one npn13G2 gives the VBE of one device on the core's eight-unit side.
vsw   vsw   0 pwl(0 1.08 140u 1.08 200u 1.32)
vpds  pds   0 0
epdbs pdbs  0 vsw 0 1
xs    vsw 0 pds pdbs vbps vbns vbpcs vbncs vcms bias
xlps  dlps vbps vsw vsw sg13_lv_pmos w=1u l=4u
elps  dlps 0    vbps 0  1
xqu   dqu  vbps vsw vsw sg13_lv_pmos w=1u l=4u
xq    dqu  dqu  0   0   npn13G2 Nx=1 selft=0
xgps  dgps vbps vsw vsw sg13_lv_pmos w=1u l=4u m=12
vgps  dgps 0    0.5
cvcms vcms 0    2p

.options klu method=gear reltol=1e-4
.control
save v(vdd) v(vbp) v(vbn) v(vbpc) v(vbnc) v(vcm) v(xb.z) v(xb.ne2) v(xb.vq) v(xb.n2s) v(xb.vcmr) i(vdd) i(elp) i(eln)
+ v(vbpi) v(vbni) v(vbpci) v(vbnci) v(vbps) v(vcms) v(dqu) v(xs.z) i(elps)
tran 0.05u 400u 0 0.1u uic

*--- a failed meas keeps its old value: each starts at -1 -------------
let t_start = -1
let t_re = -1
let iu_fin = -1
let ok = 1
let iu = i(elp)
let iun = -i(eln)
let ib = -i(vdd)
meas tran iu_fin find iu at=140u
meas tran vdd_v find v(vdd) at=140u
meas tran i_bias avg ib from=100u to=150u
meas tran i_pd avg ib from=250u to=300u

*--- start-up and restart: last exit from +-10 % of final ------------
let err = abs(iu - iu_fin)/iu_fin
meas tran t_start when err=0.1 cross=last from=0 to=149u
meas tran t_re when err=0.1 cross=last from=299u to=400u

*--- operating point --------------------------------------------------
meas tran iun_fin find iun at=140u
meas tran vbp_abs find v(vbp) at=140u
meas tran vbn_v find v(vbn) at=140u
meas tran vbpc_abs find v(vbpc) at=140u
meas tran vbnc_v find v(vbnc) at=140u
meas tran vcm_v find v(vcm) at=140u
meas tran z_v find v(xb.z) at=140u
let vceq2 = v(vbp) - v(xb.ne2)
let vsdmp6 = v(vdd) - v(xb.vq)
let vsdmp2 = v(vdd) - v(xb.n2s)
meas tran vce_q2 find vceq2 at=140u
meas tran vsd_mp6 find vsdmp6 at=140u
meas tran vr1 find v(xb.ne2) at=140u
meas tran vsd_mp2 find vsdmp2 at=140u
meas tran vcmr_v find v(xb.vcmr) at=140u
meas tran vbpi_abs find v(vbpi) at=140u
meas tran vbni_v find v(vbni) at=140u
meas tran vbpci_abs find v(vbpci) at=140u
meas tran vbnci_v find v(vbnci) at=140u
meas tran vbp_pd find v(vbp) at=299u
meas tran vbn_pd find v(vbn) at=299u
meas tran vcm_pd find v(vcm) at=299u

*--- over supply ------------------------------------------------------
let ius = i(elps)
let vbes = v(dqu)
let iu_lo = -1
let iu_hi = -1
meas tran iu_lo find ius at=135u
meas tran iu_hi find ius at=395u
meas tran vbe_lo find vbes at=135u
meas tran vbe_hi find vbes at=395u
meas tran vcm_lo find v(vcms) at=135u
meas tran vcm_hi find v(vcms) at=395u
meas tran zs_hi find v(xs.z) at=395u

if iu_fin < 1n
  let ok = 0
end
if iu_lo < 1n
  let ok = 0
end
if iu_hi < 1n
  let ok = 0
end
if t_start < 0
  let ok = 0
end
if t_re < 0
  let ok = 0
end
if ok = 0
  echo bias_failed = 1
  quit 1
end

let i_u_na = iu_fin*1e9
let i_un_na = iun_fin*1e9
let vbp = vbp_abs
let vsg_bp = vdd_v - vbp_abs
let vsg_bp_ideal = vdd_v - vbpi_abs
let vbn = vbn_v
let vbn_ideal = vbni_v
let vbpc = vbpc_abs
let vsg_bpc = vdd_v - vbpc_abs
let vsg_bpc_ideal = vdd_v - vbpci_abs
let vbnc = vbnc_v
let vbnc_ideal = vbnci_v
let vcm = vcm_v
let z_mv = z_v*1000
let vce_q2_mv = vce_q2*1000
let vsd_mp6_mv = vsd_mp6*1000
let v_r1_mv = vr1*1000
let vsd_mp2_mv = vsd_mp2*1000
let vcm_follower_mv = (vcm_v - vcmr_v)*1000
let dvbp_mv = (vbpi_abs - vbp_abs)*1000
let dvbn_mv = (vbn_v - vbni_v)*1000
let dvbpc_mv = (vbpci_abs - vbpc_abs)*1000
let dvbnc_mv = (vbnc_v - vbnci_v)*1000
let i_bias_ua = i_bias*1e6
let i_pd_na = i_pd*1e9
let t_start_us = t_start*1e6
let t_restart_us = (t_re - 300u)*1e6
let vbp_pd_v = vbp_pd
let vbn_pd_v = vbn_pd
let vcm_pd_v = vcm_pd
let iu_108_na = iu_lo*1e9
let iu_132_na = iu_hi*1e9
let iu_supply_pct = (iu_hi/iu_lo - 1)*100
let vbe_supply_mv = (vbe_hi - vbe_lo)*1000
let vcm_supply_mv = (vcm_hi - vcm_lo)*1000
let z_132_mv = zs_hi*1000
print i_u_na i_un_na vbp vsg_bp vsg_bp_ideal vbn vbn_ideal vbpc vsg_bpc vsg_bpc_ideal vbnc vbnc_ideal vcm z_mv
print dvbp_mv dvbn_mv dvbpc_mv dvbnc_mv vce_q2_mv vsd_mp6_mv v_r1_mv vsd_mp2_mv vcm_follower_mv
print i_bias_ua t_start_us i_pd_na t_restart_us vbp_pd_v vbn_pd_v vcm_pd_v
print iu_108_na iu_132_na iu_supply_pct vbe_supply_mv vcm_supply_mv z_132_mv
.endc
.end
