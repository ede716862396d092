*=====================================================================
* ota_steps.sp  step responses of the boost and CMFB loops
*=====================================================================
* int1 (k1) and int2 on the real bias with the modulator's arrays and gates, running at slot
* timing. Time 0 is the start of slot 1 of cycle 0. Both core nodes sit at one ideal level and
* fb = 0, so the integrators hold near zero and only the stepped loop moves.
*   boost   a 20 nA step into OTA1's fold reference vref in the p2 of cycle 3; s1 follows it
*           through the boost loop (window 4 us, still inside p2)
*   cmfb1   OTA1's CMFB reference (its vcm pin only) steps +10 mV in slot 0 of cycle 24
*   cmfb2   OTA2's CMFB reference steps +10 mV in slot 0 of cycle 32
* The CM responses are read once a cycle, in slot 8 (no phase on), so the switching ripple of
* each cycle cancels. Overshoot is the largest reading past the final one, in per cent of the
* step; settling is the time from the step to the first reading after which all stay within
* 5 % of the step. The final reading is the last before the next step (8 and 13 cycles on).

.include spice/modulator.sp
.options klu method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14

.param tslot=1.5625u tcyc=25u tr=10n
.param tboost={3*25u + 9*1.5625u}
* The CM steps come 24 and 32 cycles in: at tt and ss OTA1's output CM is still falling from the
* start-up hold for about 15 cycles, which a step at cycle 4 read as the loop's response. The
* readings find the steps' cycles from the sources themselves.
.param tcm1={24*25u - 1.5625u}
.param tcm2={32*25u - 1.5625u}

*--- bias, references and phases ---------------------------------------
vsup  vdd   0     {vdd}
vhi   hi    0     {vdd}
vpd   pd    0     0
vpdb  pdb   0     {vdd}
xbias vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias
xcvcm vcm 0 cu8
vbe   vbe0  0     0.65
vst1  vcmf1 vcm   pwl(0 0 {tcm1} 0 {tcm1+tr} 10m)
vst2  vcmf2 vcm   pwl(0 0 {tcm2} 0 {tcm2+tr} 10m)
ibst  0     xo1.vref pwl(0 0 {tboost} 0 {tboost+tr} 20n)

vp1   p1    0     pulse({vdd} 0 {6*tslot} {tr} {tr} {10*tslot-tr} {tcyc})
vp1d  p1d   0     pulse({vdd} 0 {7*tslot} {tr} {tr} {9*tslot-tr} {tcyc})
vp2   p2    0     pulse(0 {vdd} {8*tslot} {tr} {tr} {6*tslot-tr} {tcyc})
vp2d  p2d   0     pulse(0 {vdd} {8*tslot} {tr} {tr} {7*tslot-tr} {tcyc})
bp1b  p1b   0     v = {vdd} - v(p1)
bp1db p1db  0     v = {vdd} - v(p1d)
bp2b  p2b   0     v = {vdd} - v(p2)
bp2db p2db  0     v = {vdd} - v(p2d)
vrst  rst   0     pwl(0 {vdd} {7*tslot} {vdd} {7*tslot+tr} 0)
brstb rstb  0     v = {vdd} - v(rst)
vini  ini   0     pwl(0 {vdd} 0.5u {vdd} {0.5u+tr} 0)
.model swi sw vt=0.5 vh=0.05 ron=1k roff=1e14

*--- int1, k1, fb = 0 ---------------------------------------------------
xfb0  m    0    hi 0 mod_sn
xcsp  tp   bsp  cu12
xs1p  vbe0 bsp  p1d p1db vdd 0 mod_tgs
xs2p  vbe0 bsp  p2d p2db vdd 0 mod_tgs
xcfp  tp   bfp  cu2
xf1p  m    bfp  p1d p1db vdd 0 mod_tgs
xf2p  bfp  0    p2d 0 mod_sn
xcxp  tp   bxp  cu2
xx0p  bxp  0    hi 0 mod_sn
xt1p  vcm  tp   p1 p1b vdd 0 mod_tg
xt2p  tp   ainp p2 p2b vdd 0 mod_tg
xcsn  tn   bsn  cu12
xs1n  vbe0 bsn  p1d p1db vdd 0 mod_tgs
xs2n  vbe0 bsn  p2d p2db vdd 0 mod_tgs
xcfn  tn   bfn  cu2
xf1n  bfn  0    p1d 0 mod_sn
xf2n  m    bfn  p2d p2db vdd 0 mod_tgs
xcxn  tn   bxn  cu2
xx0n  bxn  0    hi 0 mod_sn
xt1n  vcm  tn   p1 p1b vdd 0 mod_tg
xt2n  tn   ainn p2 p2b vdd 0 mod_tg
xiap  ainp aoutn cu16
xibp  ainp kbp  cu16
xkp   kbp  aoutn 0 hi vdd 0 mod_tg
xian  ainn aoutp cu16
xibn  ainn kbn  cu16
xkn   kbn  aoutp 0 hi vdd 0 mod_tg
xr1p  ainp aoutn rst rstb vdd 0 mod_tg
xr1n  ainn aoutp rst rstb vdd 0 mod_tg
xo1   vdd 0 ainp ainn aoutp aoutn vcmf1 vbp vbn vbpc vbnc hi 0 p1 p1b p2 p2b ota1

*--- int2 ---------------------------------------------------------------
xc2p  t2p  b2p  cu1
xu1p  aoutp b2p p2d p2db vdd 0 mod_tg
xu2p  vcm  b2p  p1d p1db vdd 0 mod_tg
xu3p  vcm  t2p  p2 p2b vdd 0 mod_tg
xu4p  t2p  binn p1 p1b vdd 0 mod_tg
xc2n  t2n  b2n  cu1
xu1n  aoutn b2n p2d p2db vdd 0 mod_tg
xu2n  vcm  b2n  p1d p1db vdd 0 mod_tg
xu3n  vcm  t2n  p2 p2b vdd 0 mod_tg
xu4n  t2n  binp p1 p1b vdd 0 mod_tg
xi2p  binp boutn cu4
xi2n  binn boutp cu4
xr2p  binp boutn rst rstb vdd 0 mod_tg
xr2n  binn boutp rst rstb vdd 0 mod_tg
xo2   vdd 0 binp binn boutp boutn vcmf2 vbp vbn p1 p1b p2 p2b ota2

*--- CIFF sum -----------------------------------------------------------
xa1p  cinp s1p  cu1
xa2p  cinp s2p  cu2
xv1p  aoutp s1p p2d p2db vdd 0 mod_tg
xv2p  boutp s2p p2d p2db vdd 0 mod_tg
xw1p  vcm  s1p  p1d p1db vdd 0 mod_tg
xw2p  vcm  s2p  p1d p1db vdd 0 mod_tg
xz1p  vcm  cinp p1 p1b vdd 0 mod_tg
xa1n  cinn s1n  cu1
xa2n  cinn s2n  cu2
xv1n  aoutn s1n p2d p2db vdd 0 mod_tg
xv2n  boutn s2n p2d p2db vdd 0 mod_tg
xw1n  vcm  s1n  p1d p1db vdd 0 mod_tg
xw2n  vcm  s2n  p1d p1db vdd 0 mod_tg
xz1n  vcm  cinn p1 p1b vdd 0 mod_tg

*--- start-up hold -----------------------------------------------------
* Outputs at vcm and cmc at vbn for the first 0.5 us, so that cc starts with the equilibrium
* charge. A hold of cmc alone starts OTA1's output CM far from vcm.
scm1  xo1.cmc vbn   ini 0 swi
sop1  aoutp   vcm   ini 0 swi
son1  aoutn   vcm   ini 0 swi
scm2  xo2.cmc vbn   ini 0 swi
sop2  boutp   vcm   ini 0 swi
son2  boutn   vcm   ini 0 swi

.nodeset v(aoutp)=0.45 v(aoutn)=0.45 v(boutp)=0.45 v(boutn)=0.45 v(vbn)=0.25

.control
set noaskquit
set fail = 0
save aoutp aoutn boutp boutn vcm vbn vcmf1 vcmf2 xo1.s1 xo1.vref xo1.cmc
tran 10n 1137.5u 0 100n
let cm1 = (v(aoutp) + v(aoutn))/2
let cm2 = (v(boutp) + v(boutn))/2
let vc  = v(vcm)
let s1  = v(xo1.s1)

* boost loop
let b0 = -99
let bf = -99
let bmax = -99
let bmin = -99
meas tran b0 find s1 at=89.05u
meas tran bf find s1 at=93.0625u
meas tran bmax max s1 from=89.0625u to=93.0625u
meas tran bmin min s1 from=89.0625u to=93.0625u
if b0 < -98 or bf < -98 or bmax < -98 or bmin < -98
  set fail = 1
  echo "ota1_boost_overshoot_pct = FAIL"
else
  let bstep = bf - b0
  let boost_step_mv = 1000*bstep
  if abs(bstep) < 1m
    set fail = 1
    echo "ota1_boost: s1 did not follow vref"
  end
  if bstep > 0
    let ota1_boost_overshoot_pct = 100*(bmax - bf)/bstep
  else
    let ota1_boost_overshoot_pct = 100*(bmin - bf)/bstep
  end
  let bhi = bf + 0.05*abs(bstep)
  let blo = bf - 0.05*abs(bstep)
  let thi = 0
  let tlo = 0
  if bmax > bhi
    let thi = -1
    meas tran thi when s1=$&bhi cross=LAST from=89.0625u to=93.0625u
  end
  if bmin < blo
    let tlo = -1
    meas tran tlo when s1=$&blo cross=LAST from=89.0625u to=93.0625u
  end
  if thi < 0 or tlo < 0
    set fail = 1
    echo "ota1_boost_settle_us = FAIL"
  end
  let tlast = thi
  if tlo > thi
    let tlast = tlo
  end
  let ota1_boost_settle_us = 1e6*(tlast - 89.0625e-6)
  if ota1_boost_settle_us < 0
    let ota1_boost_settle_us = 0
  end
  print boost_step_mv ota1_boost_overshoot_pct ota1_boost_settle_us
end
* cycles of the two CM steps, 8 apart (the cmfb1 readings stop at the second)
let ts1 = -1
let ts2 = -1
let vst1 = v(vcmf1) - v(vcm)
let vst2 = v(vcmf2) - v(vcm)
meas tran ts1 when vst1=5m rise=1
meas tran ts2 when vst2=5m rise=1
let ncm1 = floor((ts1 + 1.5625e-6)/25e-6 + 0.5)
let ncm2 = floor((ts2 + 1.5625e-6)/25e-6 + 0.5)
if ts1 < 0 or ts2 < 0 or abs(ncm2 - ncm1 - 8) > 0.5
  echo "ota_steps: the CM steps are not where the readings expect them"
  quit 1
end
let tc1 = ncm1*25e-6
let tc2 = ncm2*25e-6
let k = 0
let cmb = vector(ncm1)
let ccb = vector(ncm1)
let dcc = v(xo1.cmc) - v(vbn)
while k < ncm1
  let ta = 11.71875e-6 + k*25e-6
  let r = -99
  meas tran r find cm1 at=$&ta
  let cmb[k] = 1000*(r - 0)
  let r = -99
  meas tran r find dcc at=$&ta
  let ccb[k] = 1000*r
  let k = k + 1
end
echo "cm1 before the step (mV, absolute): $&cmb"
echo "cmc - vbn before the step (mV): $&ccb"

* CMFB loops: one reading a cycle, in slot 8
let k = 0
let r1 = vector(13)
let r2 = vector(14)
while k < 13
  let ta = tc1 + 11.71875e-6 + k*25e-6
  let r = -99
  meas tran r find cm1 at=$&ta
  let r1[k] = r
  let k = k + 1
end
let k = 0
while k < 14
  let ta = tc2 + 11.71875e-6 + k*25e-6
  let r = -99
  meas tran r find cm2 at=$&ta
  let r2[k] = r
  let k = k + 1
end
let r10 = -99
let r20 = -99
let ta = tc1 - 2.34375e-6
meas tran r10 find cm1 at=$&ta
let ta = tc2 - 2.34375e-6
meas tran r20 find cm2 at=$&ta
let q0 = -99
let q1 = -99
let ta = tc1 - 2.34375e-6
meas tran q0 find vc at=$&ta
let ta = tc2 + 11.71875e-6
meas tran q1 find vc at=$&ta
if r10 < -98 or r20 < -98 or vecmin(r1) < -98 or vecmin(r2) < -98
  set fail = 1
  echo "cmfb1_overshoot_pct = FAIL"
else
  * cmfb1: 8 readings used (the OTA2 step comes later), cmfb2: 13
  let d1 = (r1 - r10)/0.01
  let d2 = (r2 - r20)/0.01
  let f1 = d1[8]
  let f2 = d2[13]
  let cmfb1_final_pct = 100*f1
  let cmfb2_final_pct = 100*f2
  let o1 = 0
  let o2 = 0
  let n1 = 0
  let n2 = 0
  let k = 0
  while k < 9
    if d1[k] - f1 > o1
      let o1 = d1[k] - f1
    end
    if abs(d1[k] - f1) > 0.05
      let n1 = k + 1
    end
    let k = k + 1
  end
  let k = 0
  while k < 14
    if d2[k] - f2 > o2
      let o2 = d2[k] - f2
    end
    if abs(d2[k] - f2) > 0.05
      let n2 = k + 1
    end
    let k = k + 1
  end
  let cmfb1_overshoot_pct = 100*o1
  let cmfb2_overshoot_pct = 100*o2
  let cmfb1_settle_us = 13.28125 + 25*n1
  let cmfb2_settle_us = 13.28125 + 25*n2
  let vcm_shift_mv = 1000*(q1 - q0)
  print cmfb1_final_pct cmfb1_overshoot_pct cmfb1_settle_us vcm_shift_mv
  print cmfb2_final_pct cmfb2_overshoot_pct cmfb2_settle_us
  echo "cmfb1 readings (fraction of the step): $&d1"
  echo "cmfb2 readings (fraction of the step): $&d2"
  if f1 < 0.5 or f2 < 0.5
    echo "ota_steps: a CM loop did not follow its reference"
    set fail = 1
  end
end
if $fail = 1
  echo "ota_steps: FAILED (a measure failed or a loop did not respond)"
  quit 1
end
.endc
.end
