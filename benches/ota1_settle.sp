* ota1_settle: settling of one first-integrator step on the real OTA1
*
* Two copies, range k1 (Cs 3 pF, Cfb 0.5 pF, Cint1 4 pF) and k2 (Cs 3 pF, Cfb 1 pF, Cint1 8 pF),
* 1 pF load a side, ideal switches (ron 1 kOhm). Chop state: straight (chop = 1).
* Sequence (times in us):
*   0 - 1.5    rst closes each Cint1 (OTA in unity feedback: defined start, outputs at the CM)
*   0 - 2.0    p1: Cs and Cfb sample; Cs input plates at vcm +- vs/2, their other plates at vcm
*   2.0 - 3.5625  non-overlap (one slot)
*   3.5625 ... p2: Cs input plates to vcm, Cs and Cfb to the virtual grounds: the charge
*              Cs*vs moves onto Cint1: a 0.3 V differential output step (vs = 0.4 V in k1,
*              0.8 V in k2, since Cint1 doubles there)
* The SC CMFB runs with cf1 = p1 and cf2 = p2 (its timing in operation). Its node cmc has no DC
* path, so for the operating point only it is tied through a switch (x*.cmc, an inner net) to
* the CMFB's equilibrium (cmc = vbn + out_cm - vcm, clamped to 0..0.6 V); the switch opens at 1 us, long before the
* step, and the SC CMFB holds the common mode from then on.
* settle_err_uv: |v_diff(t_edge + 8 us) - v_diff(t_edge + 30 us)|, the worse range; the final
*   value is taken 30 us after the edge, with p2 held (the circuit is symmetric, so common-mode
*   leakage onto the virtual grounds does not move the differential output).
* cm_err_mv: output common mode minus vcm at t_edge + 8 us, the larger in magnitude.
* Resolution: reltol 1e-6 (the same figures to 0.1 uV as with 1e-5), so values below ~1 uV
* are at the simulator's floor. err_k2_*us_uv give the settling trajectory for the notes.

.include benches/lib/ideal_bias.inc
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

.param tedge=3.5625u
.param tr=10n
vsup vdd 0 {vdd}
xbias vdd 0 vbp vbn vbpc vbnc vcm ideal_bias
vchop chop 0 {vdd}
vchopb chopb 0 0
* switch controls (0 / vdd), p1 = cf1, p2 = cf2
vp1  p1  0 pwl(0 {vdd} 2u {vdd} {2u+tr} 0)
vp1b p1b 0 pwl(0 0 2u 0 {2u+tr} {vdd})
vp2  p2  0 pwl(0 0 {tedge} 0 {tedge+tr} {vdd})
vp2b p2b 0 pwl(0 {vdd} {tedge} {vdd} {tedge+tr} 0)
vrst rst 0 pwl(0 {vdd} 1.5u {vdd} {1.5u+tr} 0)
vini ini 0 pwl(0 {vdd} 1u {vdd} {1u+tr} 0)
.model swi sw vt=0.5 vh=0.05 ron=1k roff=1e14
* input levels of the two copies (vs differential)
vin1p i1p vcm 0.2
vin1n i1n vcm -0.2
vin2p i2p vcm 0.4
vin2n i2n vcm -0.4

* ---- range k1
x1 vdd 0 g1p g1n o1p o1n vcm vbp vbn vbpc vbnc chop chopb p1 p1b p2 p2b ota1
* Cs: input plate l1*, virtual-ground plate r1*
s1a l1p i1p p1 0 swi
s1b l1p vcm p2 0 swi
s1c r1p vcm p1 0 swi
s1d r1p g1p p2 0 swi
s1e l1n i1n p1 0 swi
s1f l1n vcm p2 0 swi
s1g r1n vcm p1 0 swi
s1h r1n g1n p2 0 swi
cs1p l1p r1p 3p
cs1n l1n r1n 3p
* Cfb: input plate at vcm (fb = 0 this cycle), other plate to vcm in p1, virtual ground in p2
s1i f1p vcm p1 0 swi
s1j f1p g1p p2 0 swi
s1k f1n vcm p1 0 swi
s1l f1n g1n p2 0 swi
cf1p f1p vcm 0.5p
cf1n f1n vcm 0.5p
ci1p o1n g1p 4p
ci1n o1p g1n 4p
s1r o1n g1p rst 0 swi
s1s o1p g1n rst 0 swi
cl1p o1p 0 1p
cl1n o1n 0 1p
s1m x1.cmc cmr1 ini 0 swi
ecm1 cmr1 0 vol='max(0, min(0.6, v(vbn) + (v(o1p) + v(o1n))/2 - v(vcm)))'

* ---- range k2
x2 vdd 0 g2p g2n o2p o2n vcm vbp vbn vbpc vbnc chop chopb p1 p1b p2 p2b ota1
s2a l2p i2p p1 0 swi
s2b l2p vcm p2 0 swi
s2c r2p vcm p1 0 swi
s2d r2p g2p p2 0 swi
s2e l2n i2n p1 0 swi
s2f l2n vcm p2 0 swi
s2g r2n vcm p1 0 swi
s2h r2n g2n p2 0 swi
cs2p l2p r2p 3p
cs2n l2n r2n 3p
s2i f2p vcm p1 0 swi
s2j f2p g2p p2 0 swi
s2k f2n vcm p1 0 swi
s2l f2n g2n p2 0 swi
cf2p f2p vcm 1p
cf2n f2n vcm 1p
ci2p o2n g2p 8p
ci2n o2p g2n 8p
s2r o2n g2p rst 0 swi
s2s o2p g2n rst 0 swi
cl2p o2p 0 1p
cl2n o2n 0 1p
s2m x2.cmc cmr2 ini 0 swi
ecm2 cmr2 0 vol='max(0, min(0.6, v(vbn) + (v(o2p) + v(o2n))/2 - v(vcm)))'

* start the operating point search at the intended bias: from zero, with the replica
* unclamped, the search found a spurious solution at ff 125 C (cmc and vbn above vdd)
.nodeset v(o1p)=0.45 v(o1n)=0.45 v(o2p)=0.45 v(o2n)=0.45 v(vbn)=0.25
.control
set noaskquit
set fail = 0
save o1p o1n o2p o2n vcm
tran 5n 34u 0 5n
let vd1 = v(o1p) - v(o1n)
let vd2 = v(o2p) - v(o2n)
let vc1 = (v(o1p) + v(o1n))/2 - v(vcm)
let vc2 = (v(o2p) + v(o2n))/2 - v(vcm)
let a1 = -99
let b1 = -99
let a2 = -99
let b2 = -99
let c1 = -99
let c2 = -99
let tend = -1
meas tran a1 find vd1 at=11.5625u
meas tran b1 find vd1 at=33.5625u
meas tran a2 find vd2 at=11.5625u
meas tran b2 find vd2 at=33.5625u
meas tran c1 find vc1 at=11.5625u
meas tran c2 find vc2 at=11.5625u
meas tran tend find time at=33.9u
* settling trajectory of the k2 copy (for the notes): error at 1, 2, 4, 6 us after the edge
let e1 = -99
let e2 = -99
let e4 = -99
let e6 = -99
meas tran e1 find vd2 at=4.5625u
meas tran e2 find vd2 at=5.5625u
meas tran e4 find vd2 at=7.5625u
meas tran e6 find vd2 at=9.5625u
if a1 < -98 or b1 < -98 or a2 < -98 or b2 < -98 or c1 < -98 or c2 < -98 or tend < 0
  set fail = 1
end
if $fail = 0
  let step_k1_mv = 1000*b1
  let step_k2_mv = 1000*b2
  let settle_k1_uv = 1e6*abs(a1 - b1)
  let settle_k2_uv = 1e6*abs(a2 - b2)
  let settle_err_uv = settle_k1_uv
  if settle_k2_uv > settle_k1_uv
    let settle_err_uv = settle_k2_uv
  end
  let cm_k1_mv = 1000*c1
  let cm_k2_mv = 1000*c2
  let cm_err_mv = cm_k1_mv
  if abs(cm_k2_mv) > abs(cm_k1_mv)
    let cm_err_mv = cm_k2_mv
  end
  print step_k1_mv step_k2_mv settle_k1_uv settle_k2_uv settle_err_uv cm_k1_mv cm_k2_mv cm_err_mv
  let err_k2_1us_uv = 1e6*abs(e1 - b2)
  let err_k2_2us_uv = 1e6*abs(e2 - b2)
  let err_k2_4us_uv = 1e6*abs(e4 - b2)
  let err_k2_6us_uv = 1e6*abs(e6 - b2)
  print err_k2_1us_uv err_k2_2us_uv err_k2_4us_uv err_k2_6us_uv
  * step must be about 0.3 V differential in both ranges
  if abs(step_k1_mv) < 250 or abs(step_k2_mv) < 250
    echo "ota1_settle: the step is not ~0.3 V"
    set fail = 1
  end
end
if $fail = 1
  echo "settle_err_uv = FAIL"
  echo "cm_err_mv = FAIL"
  echo "ota1_settle: FAILED (a measure failed or the transient was cut short)"
  quit 1
end
.endc
.end
