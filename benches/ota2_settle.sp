*=====================================================================
* ota2_settle.sp  second-integrator step and power-down current
*=====================================================================
* int2 on the real bias, switched at slot timing with its own SC CMFB (cf1 = p1, cf2 = p2), the
* modulator's 1 Cu input caps, 4 Cu integrating caps and gates, and the CIFF cap Ca2 as load.
* Reset for two cycles; a 0.2 V differential input is sampled in cycle 4 and transferred in its
* p2, which is held to 160 us. During that hold the CMFB gets no refresh and leakage walks the
* outputs slowly and linearly, so the settled line is fitted on 130-159.5 us and extrapolated
* back to the read point. A second OTA2 in power-down (vbp = vdd, vbn = vss, controls low)
* gives the power-down current.

.include spice/modulator.sp

.param tslot=1.5625u

*--- bias and phases -----------------------------------------------------
vsup  vdd   0     {vdd}
vdd2  vdd2  0     {vdd}
vdd3  vdd3  0     {vdd}
vpd   pd    0     0
vpdb  pdb   0     {vdd}
xbias vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias
xcvcm vcm 0 cu8

* p1 slots 1-6, p1d 1-7, p2 9-14, p2d 9-15
vp1n  p1n   0     pulse(0 {vdd} {1*tslot}  20n 20n {6*tslot-20n} {16*tslot})
vp1dn p1dn  0     pulse(0 {vdd} {1*tslot}  20n 20n {7*tslot-20n} {16*tslot})
vp2n  p2n   0     pulse(0 {vdd} {9*tslot}  20n 20n {6*tslot-20n} {16*tslot})
vp2dn p2dn  0     pulse(0 {vdd} {9*tslot}  20n 20n {7*tslot-20n} {16*tslot})
vext  ext   0     pwl(0 0 {100u+9*tslot} 0 {100u+9*tslot+20n} {vdd})
bp1   p1    0     v = min(v(p1n),  {vdd} - v(ext))
bp1d  p1d   0     v = min(v(p1dn), {vdd} - v(ext))
bp2   p2    0     v = max(v(p2n),  v(ext))
bp2d  p2d   0     v = max(v(p2dn), v(ext))
bp1b  p1b   0     v = {vdd} - v(p1)
bp1db p1db  0     v = {vdd} - v(p1d)
bp2b  p2b   0     v = {vdd} - v(p2)
bp2db p2db  0     v = {vdd} - v(p2d)
vrst  rsti  0     pwl(0 {vdd} 50u {vdd} 50.02u 0)
brstb rstib 0     v = {vdd} - v(rsti)

* start-up hold of cmc (t < 0.5 us)
vsrv  srvc  0     pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
bsrv  srv   0     v = max(0, min(0.6, v(vbn) + 0.5*(v(op)+v(on)) - v(vcm)))
ssrv  x2.cmc srv srvc 0 swb
.model swb sw vt={vdd/2} vh=0.05 ron=1k roff=1e13

* differential input: 0 until cycle 4, then 0.2 V
vin   vind  0     pwl(0 0 100.2u 0 100.3u 0.2)
bip   ip    0     v = v(vcm) + 0.5*v(vind)
bin   in    0     v = v(vcm) - 0.5*v(vind)

*--- int2 ---------------------------------------------------------------
x2    vdd2 0 smp smn op on vcm vbp vbn p1 p1b p2 p2b ota2

* input branch: top to vcm in p1, bottom on the input in p1d; top to the summing node in p2
xcsp  tp   bpp  cu1
xcsn  tn   bpn  cu1
xg1p  ip   bpp  p1d p1db vdd 0 mod_tg
xg1n  in   bpn  p1d p1db vdd 0 mod_tg
xg2p  vcm  tp   p1 p1b vdd 0 mod_tg
xg2n  vcm  tn   p1 p1b vdd 0 mod_tg
xg3p  tp   smp  p2 p2b vdd 0 mod_tg
xg3n  tn   smn  p2 p2b vdd 0 mod_tg
xg4p  vcm  bpp  p2d p2db vdd 0 mod_tg
xg4n  vcm  bpn  p2d p2db vdd 0 mod_tg

* integrating caps and reset
xcip  smp  on   cu4
xcin  smn  op   cu4
xrp   smp  on   rsti rstib vdd 0 mod_tg
xrn   smn  op   rsti rstib vdd 0 mod_tg

* CIFF cap Ca2 on each output (sampling in p2d, bottom to vcm in p1d)
xa2p  vcm  s2p  cu2
xa2n  vcm  s2n  cu2
xv2p  op   s2p  p2d p2db vdd 0 mod_tg
xv2n  on   s2n  p2d p2db vdd 0 mod_tg
xw2p  vcm  s2p  p1d p1db vdd 0 mod_tg
xw2n  vcm  s2n  p1d p1db vdd 0 mod_tg

*--- power-down copy ------------------------------------------------------
vpdp  pdp   0     {vdd}
x3    vdd3 0 vcm vcm pop pon vcm pdp 0 0 0 0 0 ota2

.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8
.save v(op) v(on) v(vcm) i(vdd2) i(vdd3)

.control
set noaskquit
set fail = 0
tran 20n 160u 0 50n
let v_pre   = -9
let v_8us   = -9
let v_end   = -9
let v_fin   = -9
let v_130   = -9
let i2avg   = 1
let i3avg   = 1
let voc_pre = -9
let voc_fin = -9
let vcm_v   = -9

* quiescent figures from cycle 3, before the step
meas tran i2avg avg i(vdd2) from=75u to=100u
meas tran i3avg avg i(vdd3) from=75u to=100u
let vod = v(op) - v(on)
let voc = 0.5*(v(op) + v(on))
meas tran v_pre   find vod at=114.0u
meas tran v_8us   find vod at=122.0625u
meas tran v_end   find vod at=123.4u
meas tran v_fin   find vod at=159.5u
meas tran v_130   find vod at=130u
meas tran voc_pre find voc at=113u
meas tran voc_fin find voc at=159.5u
meas tran vcm_v   find v(vcm) at=113u
if v_pre = -9 or v_8us = -9 or v_end = -9 or v_fin = -9 or v_130 = -9 or i2avg > 0 or i3avg > 0
  set fail = 1
end
if voc_pre = -9 or voc_fin = -9 or vcm_v = -9
  set fail = 1
end

* figures
if $fail = 0
  let drift   = (v_fin - v_130)/29.5u
  let v_ref8  = v_130 + drift*(122.0625u - 130u)
  let v_refe  = v_130 + drift*(123.4u - 130u)
  let step    = v_ref8 - v_pre
  let settle_err_rel     = abs(v_8us - v_ref8)/abs(step)
  let settle_err_rel_end = abs(v_end - v_refe)/abs(step)
  let hold_drift_uv_per_us = drift*1e6*1e-6
  let i_ota2_ua     = -i2avg*1e6
  let i_pd_na       = -i3avg*1e9
  let cm_err_mv     = (voc_pre - vcm_v)*1000
  let cm_err_fin_mv = (voc_fin - vcm_v)*1000
  let step_mv       = step*1000
  let offset_out_mv = v_pre*1000
  * the integrator inverts; the ideal step is 0.2 V x Cin/Cint = 0.05 V
  let gain_err_rel  = 1 - abs(step)/0.05
  print i_ota2_ua i_pd_na step_mv settle_err_rel settle_err_rel_end hold_drift_uv_per_us
  print cm_err_mv cm_err_fin_mv offset_out_mv gain_err_rel
  if abs(step) < 0.025
    echo "ota2_settle: no step"
    set fail = 1
  end
end
if $fail = 1
  echo "settle_err_rel = FAIL"
  echo "ota2_settle: FAILED (a measure failed or the transient was cut short)"
  quit 1
end
.endc
.end
