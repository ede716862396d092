* bench bias: the real bias block against the bias contract (benches/lib/ideal_bias.inc)
* One transient from a zero state (uic), pd low from t = 0:
*   0-150 us    start-up; t_start_us = last time the unit PMOS mirror's current leaves
*               +-10 % of its final value; operating figures at 140 us, supply current averaged 100-150 us
*   150 us      pd rises; i_pd_na averaged 250-300 us
*   300 us      pd falls again; t_restart_us, as t_start_us, from the pd edge
* Loads: unit mirrors on each output (as the OTAs and the core see them) into fixed drains,
* plus gate load on vbp for the core's nine units; they run from their own supply vddl.
* The ideal contract copy runs beside it (own supply) so that its gate voltages print too.

.include benches/lib/ideal_bias.inc

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vddi vddi 0 {vdd}
vpd  pd   0 pwl(0 0 150u 0 150.1u {vdd} 300u {vdd} 300.1u 0)
vpdb pdb  0 pwl(0 {vdd} 150u {vdd} 150.1u 0 300u 0 300.1u {vdd})

xb vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias

* unit PMOS mirror with its drain held (by an ideal buffer) at vbp itself: its current is the
* current of the vbp diode, I_u, with no output-conductance error
xlp  dlp vbp vddl vddl sg13_lv_pmos w=1u l=4u
elp  dlp 0 vbp 0 1
* unit NMOS mirror, drain held at vbn: the vbn diode's current
xln  dln vbn 0 0 sg13_lv_nmos w=1u l=4u
eln  dln 0 vbn 0 1
* gate load of the core's nine units and the OTAs' mirrors on vbp / vbn
xgp  dgp vbp vddl vddl sg13_lv_pmos w=1u l=4u m=12
vgp  dgp 0 0.5
xgn  dgn vbn 0 0 sg13_lv_nmos w=1u l=4u m=6
vgn  vddl dgn 0.5
* modulator's switched-capacitor load on vcm
cvcm vcm 0 2p

xi vddi 0 vbpi vbni vbpci vbnci vcmi ideal_bias

.options method=gear reltol=1e-4
.control
tran 0.05u 400u uic
let iu = i(elp)
* a failed meas keeps the value set here, so -1 marks a failure
let t_start = -1
let t_re = -1
let iu_fin = -1
meas tran vdd_v find v(vdd) at=140u
let iun = -i(eln)
let ib = -i(vdd)
meas tran iu_fin find iu at=140u
meas tran i_bias avg ib from=100u to=150u
meas tran i_pd avg ib from=250u to=300u
* settled: the last time |iu - final| leaves 10 % of final (uic starts with vbp = 0, so iu
* begins far above its final value; from power-down it begins at 0)
let err = abs(iu - iu_fin)/iu_fin
meas tran t_start when err=0.1 cross=last from=0 to=149u
meas tran t_re when err=0.1 cross=last from=299u to=400u
meas tran iun_fin find iun at=140u
meas tran vbp_abs find v(vbp) at=140u
meas tran vbn_v find v(vbn) at=140u
meas tran vbpc_abs find v(vbpc) at=140u
meas tran vbnc_v find v(vbnc) at=140u
meas tran vcm_v find v(vcm) at=140u
meas tran vbpi_abs find v(vbpi) at=140u
meas tran vbni_v find v(vbni) at=140u
meas tran vbpci_abs find v(vbpci) at=140u
meas tran vbnci_v find v(vbnci) at=140u
meas tran vbp_pd find v(vbp) at=299u
meas tran vbn_pd find v(vbn) at=299u
meas tran vcm_pd find v(vcm) at=299u
let ok = 1
if iu_fin < 1n
  let ok = 0
end
if t_start < 0
  let ok = 0
end
if t_re < 0
  let ok = 0
end
let i_u_na = iu_fin*1e9
let i_un_na = iun_fin*1e9
let vsg_bp = vdd_v - vbp_abs
let vsg_bpc = vdd_v - vbpc_abs
let vbn = vbn_v
let vbnc = vbnc_v
let vcm = vcm_v
let vsg_bp_ideal = vdd_v - vbpi_abs
let vsg_bpc_ideal = vdd_v - vbpci_abs
let vbn_ideal = vbni_v
let vbnc_ideal = vbnci_v
let vbp = vbp_abs
let dvbp_mv = (vbpi_abs - vbp_abs)*1000
let dvbn_mv = (vbn_v - vbni_v)*1000
let dvbpc_mv = (vbpci_abs - vbpc_abs)*1000
let dvbnc_mv = (vbnc_v - vbnci_v)*1000
let vbpc = vbpc_abs
let i_bias_ua = i_bias*1e6
let i_pd_na = i_pd*1e9
let t_start_us = t_start*1e6
let t_restart_us = (t_re - 300u)*1e6
let vbp_pd_v = vbp_pd
let vbn_pd_v = vbn_pd
let vcm_pd_v = vcm_pd
print i_u_na i_un_na vbp vsg_bp vsg_bp_ideal vbn vbn_ideal vbpc vsg_bpc vsg_bpc_ideal vbnc vbnc_ideal vcm
print dvbp_mv dvbn_mv dvbpc_mv dvbnc_mv
print i_bias_ua t_start_us i_pd_na t_restart_us vbp_pd_v vbn_pd_v vcm_pd_v
if ok = 0
  echo bias_failed = 1
  quit 1
end
.endc
