*=====================================================================
* ota1_settle.sp  first-integrator steps from the real core
*=====================================================================
* Two copies of int1 (k1 and k2), each with its own bias and core, sampling the core through
* the modulator's gates at slot timing. Time 0 is the start of slot 1 of cycle 0. The cycles
* alternate fb = 0, 1, 0, 1 so that y1 stays near zero, and the p2 of cycle 3 (the fb = 1 step,
* Cfb sharing charge with vbe0) is held on for 30 us so that its settled value is known.
* For the first 0.5 us the outputs are held at vcm and the inner CMFB net cmc at vbn. Up to
* 50 us the CMFB updates at the slot rate, as in WAKE, so that the output common mode has
* settled before the measured step.

.include spice/modulator.sp
.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14

.param tslot=1.5625u tcyc=25u tr=10n
.param tedge={3*25u + 8*1.5625u}

*--- one int1 with its bias, core and neighbours -------------------------
.subckt int1 vdd ksel kselb p1 p1b p1d p1db p2 p2b p2d p2db rst rstb fb fbb ini cf1 cf1b cf2 cf2b
vpd   pd    0     0
vpdb  pdb   0     {vdd}
vhi   hi    0     {vdd}
xbias vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias
xcore vdd 0 vbp hi 0 0 0 0 0 0 0 0 0 hi hi hi hi hi hi hi hi 0 hi vbe0 vbe1 core
xcvcm vcm 0 cu8

* DAC level
xfb1  vbe0 m    fb fbb vdd 0 mod_tgs
xfb0  m    0    fbb 0 mod_sn

* P side
xcsp  tp   bsp  cu12
xs1p  vbe1 bsp  p1d p1db vdd 0 mod_tgs
xs2p  vbe0 bsp  p2d p2db vdd 0 mod_tgs
xcfp  tp   bfp  cu2
xf1p  m    bfp  p1d p1db vdd 0 mod_tgs
xf2p  bfp  0    p2d 0 mod_sn
xcxp  tp   bxp  cu2
xx1p  bfp  bxp  ksel kselb vdd 0 mod_tgs
xx0p  bxp  0    kselb 0 mod_sn
xt1p  vcm  tp   p1 p1b vdd 0 mod_tg
xt2p  tp   gp   p2 p2b vdd 0 mod_tg

* N side
xcsn  tn   bsn  cu12
xs1n  vbe0 bsn  p1d p1db vdd 0 mod_tgs
xs2n  vbe1 bsn  p2d p2db vdd 0 mod_tgs
xcfn  tn   bfn  cu2
xf1n  bfn  0    p1d 0 mod_sn
xf2n  m    bfn  p2d p2db vdd 0 mod_tgs
xcxn  tn   bxn  cu2
xx1n  bfn  bxn  ksel kselb vdd 0 mod_tgs
xx0n  bxn  0    kselb 0 mod_sn
xt1n  vcm  tn   p1 p1b vdd 0 mod_tg
xt2n  tn   gn   p2 p2b vdd 0 mod_tg

* integrating caps and reset
xiap  gp   outn cu16
xibp  gp   kbp  cu16
xkp   kbp  outn ksel kselb vdd 0 mod_tg
xian  gn   outp cu16
xibn  gn   kbn  cu16
xkn   kbn  outp ksel kselb vdd 0 mod_tg
xr1p  gp   outn rst rstb vdd 0 mod_tg
xr1n  gn   outp rst rstb vdd 0 mod_tg

vio   vdd  vo   0
xota  vo 0 gp gn outp outn vcm vbp vbn vbpc vbnc hi 0 cf1 cf1b cf2 cf2b ota1

* int2 input (its virtual ground held at vcm)
xc2p  t2p  b2p  cu1
xu1p  outp b2p  p2d p2db vdd 0 mod_tg
xu2p  vcm  b2p  p1d p1db vdd 0 mod_tg
xu3p  vcm  t2p  p2 p2b vdd 0 mod_tg
xu4p  t2p  vcm  p1 p1b vdd 0 mod_tg
xc2n  t2n  b2n  cu1
xu1n  outn b2n  p2d p2db vdd 0 mod_tg
xu2n  vcm  b2n  p1d p1db vdd 0 mod_tg
xu3n  vcm  t2n  p2 p2b vdd 0 mod_tg
xu4n  t2n  vcm  p1 p1b vdd 0 mod_tg

* CIFF sum (y2 held at vcm)
xa1p  cinp s1p  cu1
xa2p  cinp s2p  cu2
xv1p  outp s1p  p2d p2db vdd 0 mod_tg
xv2p  vcm  s2p  p2d p2db vdd 0 mod_tg
xw1p  vcm  s1p  p1d p1db vdd 0 mod_tg
xw2p  vcm  s2p  p1d p1db vdd 0 mod_tg
xz1p  vcm  cinp p1 p1b vdd 0 mod_tg
xa1n  cinn s1n  cu1
xa2n  cinn s2n  cu2
xv1n  outn s1n  p2d p2db vdd 0 mod_tg
xv2n  vcm  s2n  p2d p2db vdd 0 mod_tg
xw1n  vcm  s1n  p1d p1db vdd 0 mod_tg
xw2n  vcm  s2n  p1d p1db vdd 0 mod_tg
xz1n  vcm  cinn p1 p1b vdd 0 mod_tg

* start-up hold: outputs at vcm, cmc at vbn
scm   xota.cmc vbn  ini 0 swi
sop   outp     vcm  ini 0 swi
son   outn     vcm  ini 0 swi
.model swi sw vt=0.5 vh=0.05 ron=1k roff=1e14
.ends int1

*--- phases -------------------------------------------------------------
* p1 slots 1-6, p1d 1-7, p2 9-14, p2d 9-15, shifted so that t = 0 is slot 1; cycle 3's p2 held
vsup  vdd   0     {vdd}
vhi   hi    0     {vdd}
vp1s  p1s   0     pulse({vdd} 0 {6*tslot} {tr} {tr} {10*tslot-tr} {tcyc})
vp1ds p1ds  0     pulse({vdd} 0 {7*tslot} {tr} {tr} {9*tslot-tr} {tcyc})
vp2s  p2s   0     pulse(0 {vdd} {8*tslot} {tr} {tr} {6*tslot-tr} {tcyc})
vp2ds p2ds  0     pulse(0 {vdd} {8*tslot} {tr} {tr} {7*tslot-tr} {tcyc})
vhold hold  0     pwl(0 0 {tedge+1u} 0 {tedge+1u+tr} {vdd})
bp1   p1    0     v = min(v(p1s), {vdd} - v(hold))
bp1d  p1d   0     v = min(v(p1ds), {vdd} - v(hold))
bp2   p2    0     v = max(v(p2s), v(hold))
bp2d  p2d   0     v = max(v(p2ds), v(hold))
bp1b  p1b   0     v = {vdd} - v(p1)
bp1db p1db  0     v = {vdd} - v(p1d)
bp2b  p2b   0     v = {vdd} - v(p2)
bp2db p2db  0     v = {vdd} - v(p2d)
vrst  rst   0     pwl(0 {vdd} {7*tslot} {vdd} {7*tslot+tr} 0)
brstb rstb  0     v = {vdd} - v(rst)
vini  ini   0     pwl(0 {vdd} 0.5u {vdd} {0.5u+tr} 0)
* CMFB phases: slot-rate updates up to 50 us as in WAKE, then cf1 = p1 and cf2 = p2
vwk   wk    0     pwl(0 1 50u 1 {50u+tr} 0)
vf1   f1    0     pulse(0 {vdd} 0 {tr} {tr} {tslot/2-tr} {2*tslot})
vf2   f2    0     pulse(0 {vdd} {tslot} {tr} {tr} {tslot/2-tr} {2*tslot})
bcf1  cf1   0     v = v(wk)*v(f1) + (1 - v(wk))*v(p1)
bcf2  cf2   0     v = v(wk)*v(f2) + (1 - v(wk))*v(p2)
bcf1b cf1b  0     v = {vdd} - v(cf1)
bcf2b cf2b  0     v = {vdd} - v(cf2)
* fb: 0 in cycles 0 and 2, 1 in cycles 1 and 3 (changes in slot 0)
vfb   fb    0     pwl(0 0 {tcyc-tslot} 0 {tcyc-tslot+tr} {vdd} {2*tcyc-tslot} {vdd} {2*tcyc-tslot+tr} 0
+                     {3*tcyc-tslot} 0 {3*tcyc-tslot+tr} {vdd})
bfbb  fbb   0     v = {vdd} - v(fb)

*--- the two ranges -----------------------------------------------------
xk1   vdd 0  hi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb fb fbb ini cf1 cf1b cf2 cf2b int1
xk2   vdd hi 0  p1 p1b p1d p1db p2 p2b p2d p2db rst rstb fb fbb ini cf1 cf1b cf2 cf2b int1

.nodeset v(xk1.outp)=0.45 v(xk1.outn)=0.45 v(xk2.outp)=0.45 v(xk2.outn)=0.45
+ v(xk1.vbn)=0.25 v(xk2.vbn)=0.25 v(xk1.vbe0)=0.65 v(xk2.vbe0)=0.65 v(xk1.vbe1)=0.62 v(xk2.vbe1)=0.62

.control
set noaskquit
set fail = 0
save xk1.outp xk1.outn xk2.outp xk2.outn xk1.vcm xk2.vcm xk1.vbe0 xk1.vbe1 xk2.vbe0 xk2.vbe1
tran 5n 120u 0 50n
let vd1 = v(xk1.outp) - v(xk1.outn)
let vd2 = v(xk2.outp) - v(xk2.outn)
let vc1 = (v(xk1.outp) + v(xk1.outn))/2 - v(xk1.vcm)
let vc2 = (v(xk2.outp) + v(xk2.outn))/2 - v(xk2.vcm)

* read points (edge at 87.5 us): before it, 8 us, end of p2 (9.3 us), settled (30 us)
let a1 = -99
let b1 = -99
let e1 = -99
let z1 = -99
let a2 = -99
let b2 = -99
let e2 = -99
let z2 = -99
let c1 = -99
let c2 = -99
let tend = -1
meas tran z1 find vd1 at=87.4u
meas tran a1 find vd1 at=95.5u
meas tran e1 find vd1 at=96.8u
meas tran b1 find vd1 at=117.5u
meas tran z2 find vd2 at=87.4u
meas tran a2 find vd2 at=95.5u
meas tran e2 find vd2 at=96.8u
meas tran b2 find vd2 at=117.5u
let g1 = -99
let g2 = -99
let h1 = -99
let h2 = -99
meas tran g1 find v(xk1.vbe0) at=96.8u
meas tran h1 find v(xk1.vbe0) at=117.5u
meas tran g2 find v(xk2.vbe0) at=96.8u
meas tran h2 find v(xk2.vbe0) at=117.5u
meas tran c1 find vc1 at=96.8u
meas tran c2 find vc2 at=96.8u
meas tran tend find time at=118u
if a1 < -98 or b1 < -98 or e1 < -98 or z1 < -98 or a2 < -98 or b2 < -98 or e2 < -98 or z2 < -98
  set fail = 1
end
if c1 < -98 or c2 < -98 or tend < 0 or g1 < 0 or g2 < 0 or h1 < 0 or h2 < 0
  set fail = 1
end

* figures
if $fail = 0
  let step_k1_mv    = 1000*(b1 - z1)
  let step_k2_mv    = 1000*(b2 - z2)
  let settle_k1_uv  = 1e6*abs(e1 - b1)
  let settle_k2_uv  = 1e6*abs(e2 - b2)
  let settle_8us_k1_uv = 1e6*abs(a1 - b1)
  let settle_8us_k2_uv = 1e6*abs(a2 - b2)
  let settle_err_uv = settle_k1_uv
  if settle_k2_uv > settle_k1_uv
    let settle_err_uv = settle_k2_uv
  end
  let cm_k1_mv  = 1000*c1
  let cm_k2_mv  = 1000*c2
  let cm_err_mv = cm_k1_mv
  if abs(cm_k2_mv) > abs(cm_k1_mv)
    let cm_err_mv = cm_k2_mv
  end
  print step_k1_mv step_k2_mv settle_k1_uv settle_k2_uv settle_8us_k1_uv settle_8us_k2_uv
  print settle_err_uv cm_k1_mv cm_k2_mv cm_err_mv

  * the core's share: vbe0 at the end of p2 against its held value
  let vbe0_k1_err_uv = 1e6*(g1 - h1)
  let vbe0_k2_err_uv = 1e6*(g2 - h2)
  print vbe0_k1_err_uv vbe0_k2_err_uv
  * k1's fb = 1 step is small when hot, where k2 is the range in use
  if abs(step_k1_mv) < 5 or abs(step_k2_mv) < 5
    echo "ota1_settle: no step"
    set fail = 1
  end
end
if $fail = 1
  echo "settle_err_uv = FAIL"
  echo "ota1_settle: FAILED (a measure failed or the transient was cut short)"
  quit 1
end
.endc
.end
