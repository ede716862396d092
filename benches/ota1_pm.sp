*=====================================================================
* ota1_pm.sp  first-integrator loop gain, real bias and core
*=====================================================================
* Two copies of int1 frozen in its integrating phase (p2, p2d, cf2 on; fb = 1; chop straight),
* range k1 (ksel = 0) and k2 (ksel = 1), each with its own bias and core and the modulator's own
* arrays and gates. The loop is broken by a differential voltage injection between each virtual
* ground and the OTA pin. Only the operating point needs the two DC helpers below, and both act
* far below the loop's unity-gain frequency: 100 Mohm from each virtual ground to a buffered copy
* of the opposite output, and 10 Mohm from the inner CMFB net cmc to a clamped replica of the SC
* loop's equilibrium (cmc = vbn + out_cm - vcm).

.include spice/modulator.sp

*--- one int1 in its integrating phase ----------------------------------
.subckt int1_p2 vdd ksel kselb
vpd   pd    0     0
vpdb  pdb   0     {vdd}
vhi   hi    0     {vdd}
xbias vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias
xcore vdd 0 vbp hi 0 0 0 0 0 0 0 0 0 hi hi hi hi hi hi hi hi 0 hi vbe0 vbe1 core
xcvcm vcm 0 cu8                                             ; modulator's vcm reservoir

* DAC level (fb = 1)
xfb1  vbe0 m    hi 0 vdd 0 mod_tgs
xfb0  m    0    0 0 mod_sn

* P side
xcsp  tp   bsp  cu12
xs1p  vbe1 bsp  0 hi vdd 0 mod_tgs
xs2p  vbe0 bsp  hi 0 vdd 0 mod_tgs
xcfp  tp   bfp  cu2
xf1p  m    bfp  0 hi vdd 0 mod_tgs
xf2p  bfp  0    hi 0 mod_sn
xcxp  tp   bxp  cu2
xx1p  bfp  bxp  ksel kselb vdd 0 mod_tgs
xx0p  bxp  0    kselb 0 mod_sn
xt1p  vcm  tp   0 hi vdd 0 mod_tg
xt2p  tp   gp   hi 0 vdd 0 mod_tg

* N side
xcsn  tn   bsn  cu12
xs1n  vbe0 bsn  0 hi vdd 0 mod_tgs
xs2n  vbe1 bsn  hi 0 vdd 0 mod_tgs
xcfn  tn   bfn  cu2
xf1n  bfn  0    0 0 mod_sn
xf2n  m    bfn  hi 0 vdd 0 mod_tgs
xcxn  tn   bxn  cu2
xx1n  bfn  bxn  ksel kselb vdd 0 mod_tgs
xx0n  bxn  0    kselb 0 mod_sn
xt1n  vcm  tn   0 hi vdd 0 mod_tg
xt2n  tn   gn   hi 0 vdd 0 mod_tg

* integrating caps and reset gates
xiap  gp   outn cu16
xibp  gp   kbp  cu16
xkp   kbp  outn ksel kselb vdd 0 mod_tg
xian  gn   outp cu16
xibn  gn   kbn  cu16
xkn   kbn  outp ksel kselb vdd 0 mod_tg
xr1p  gp   outn 0 hi vdd 0 mod_tg
xr1n  gn   outp 0 hi vdd 0 mod_tg

* loop break
vjp   ap   gp   dc 0 ac 0.5
vjn   an   gn   dc 0 ac 0.5 180
vio   vdd  vo   0
xota  vo 0 ap an outp outn vcm vbp vbn vbpc vbnc hi 0 0 hi hi 0 ota1

* int2 input and CIFF sum on the outputs (y2 held at vcm)
xc2p  t2p  b2p  cu1
xu1p  outp b2p  hi 0 vdd 0 mod_tg
xu3p  vcm  t2p  hi 0 vdd 0 mod_tg
xc2n  t2n  b2n  cu1
xu1n  outn b2n  hi 0 vdd 0 mod_tg
xu3n  vcm  t2n  hi 0 vdd 0 mod_tg
xa1p  cinp s1p  cu1
xa2p  cinp s2p  cu2
xv1p  outp s1p  hi 0 vdd 0 mod_tg
xv2p  vcm  s2p  hi 0 vdd 0 mod_tg
xa1n  cinn s1n  cu1
xa2n  cinn s2n  cu2
xv1n  outn s1n  hi 0 vdd 0 mod_tg
xv2n  vcm  s2n  hi 0 vdd 0 mod_tg

* DC helpers
rdp   gp   svp  100Meg
rdn   gn   svn  100Meg
esvp  svp  0    outn 0 1
esvn  svn  0    outp 0 1
rcm   xota.cmc cmr 10Meg
ecm   cmr  0    vol='max(0, min(0.6, v(vbn) + (v(outp) + v(outn))/2 - v(vcm)))'
.ends int1_p2

*--- the two ranges -----------------------------------------------------
vsup  vdd   0     {vdd}
vhi   hi    0     {vdd}
xk1   vdd  0  hi int1_p2
xk2   vdd  hi 0  int1_p2

.nodeset v(xk1.outp)=0.45 v(xk1.outn)=0.45 v(xk2.outp)=0.45 v(xk2.outn)=0.45
+ v(xk1.vbn)=0.25 v(xk2.vbn)=0.25

.control
set noaskquit
set fail = 0
op
let ocm1_mv = 1000*((v(xk1.outp) + v(xk1.outn))/2 - v(xk1.vcm))
let ocm2_mv = 1000*((v(xk2.outp) + v(xk2.outn))/2 - v(xk2.vcm))
let vcm_v   = v(xk1.vcm)
let v_tail  = v(xk1.xota.tail)
let v_fold  = v(xk1.xota.d1)
let v_ref   = v(xk1.xota.vref)
let v_ptop  = v(xk1.xota.u1)
let v_cmc   = v(xk1.xota.cmc)
let v_gb    = v(xk1.xota.gb1)
let v_bn    = v(xk1.vbn)
let v_bp    = v(xk1.vbp)
let v_bpc   = v(xk1.vbpc)
let v_bnc   = v(xk1.vbnc)
let v_pcas  = v(xk1.xota.t1)
let v_vg    = v(xk1.gp)
print ocm1_mv ocm2_mv vcm_v v_tail v_fold v_ref v_ptop v_pcas v_cmc v_gb v_bn v_bnc v_bp v_bpc v_vg
if abs(ocm1_mv) > 50 or abs(ocm2_mv) > 50
  set fail = 1
end

* leakage out of cmc and the cs plates on it (cf2 on), supplied through the 10 Mohm helper
let i_cmc_leak_pa = 1e12*(v(xk1.cmr) - v(xk1.xota.cmc))/10e6
print i_cmc_leak_pa

* idle current, from a transient with every control static
tran 20n 4u
let iv = i(v.xk1.vio)
let iq = -1
meas tran iq avg iv from=2u to=4u
if iq > 0
  let i_ota1_ua = iq * 1e6
  print i_ota1_ua
else
  echo "i_ota1_ua = FAIL"
  set fail = 1
end

* loop gain
ac dec 40 10m 100Meg
let t1   = -(v(xk1.gp) - v(xk1.gn)) / (v(xk1.ap) - v(xk1.an))
let t2   = -(v(xk2.gp) - v(xk2.gn)) / (v(xk2.ap) - v(xk2.an))
let a1   = (v(xk1.outp) - v(xk1.outn)) / (v(xk1.ap) - v(xk1.an))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1) * 180 / pi
let t2ph = cph(t2) * 180 / pi
let a1db = db(a1)
let f1   = -1
let f2   = -1
let ph1  = -1000
let ph2  = -1000
meas ac f1 when t1db=0 fall=1
meas ac f2 when t2db=0 fall=1
if f1 > 0
  meas ac ph1 find t1ph at=f1
end
if f2 > 0
  meas ac ph2 find t2ph at=f2
end

* figures
if f1 > 0 and f2 > 0 and ph1 > -999 and ph2 > -999
  let pm_k1_deg  = 180 + ph1
  let pm_k2_deg  = 180 + ph2
  let gbw_k1_khz = f1 / 1000
  let gbw_k2_khz = f2 / 1000
  let pm_deg     = pm_k1_deg
  let gbw_khz    = gbw_k1_khz
  if pm_k2_deg < pm_k1_deg
    let pm_deg  = pm_k2_deg
    let gbw_khz = gbw_k2_khz
  end
  print pm_deg pm_k1_deg pm_k2_deg gbw_khz gbw_k1_khz gbw_k2_khz
else
  echo "pm_deg = FAIL"
  set fail = 1
end
let a0_db = a1db[0]
if a0_db > 0
  print a0_db
else
  echo "a0_db = FAIL"
  set fail = 1
end
if $fail = 1
  echo "ota1_pm: FAILED (a measure failed, or the output CM is more than 50 mV from vcm)"
  quit 1
end
.endc
.end
