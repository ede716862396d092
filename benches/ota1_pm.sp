* ota1_pm: phase margin of the first-integrator loop, OTA1 in its integrating phase
*
* Two copies of the loop, range k1 (Cfb 2 Cu, Cint1 16 Cu) and k2 (Cfb 4 Cu, Cint1 32 Cu),
* Cu = 250 fF ideal capacitors; Cs = 12 Cu a side; 1 pF load a side (int2 sampling + sum + wire).
* In the integrating phase the input plates of Cs and Cfb sit on low-impedance references
* (vcm here, an AC ground), their other plates on the virtual ground, Cint1 from each output to
* the opposite virtual ground. Chop state: straight (chop = 1, chopb = 0). CMFB state of the
* integrating phase: cf2 = 1 (switched caps across output and cmc), cf1 = 0.
*
* Loop breaking: a differential voltage injection (+-0.5 V AC) in series between each virtual
* ground node (vg*) and the OTA input pin (i*). The OTA input is a gate (tens of fF) and the
* network behind vg* is ~7.5 pF, so the single voltage injection reads the loop gain within
* ~1 %. The DC path is never cut, so the bias point is kept by the loop itself:
*   - 100 MOhm from each virtual ground to a buffered copy of the opposite output (a unity
*     VCVS, so the output sees no resistive load) closes the differential loop at DC, in
*     parallel with Cint1 (unity feedback below ~200 Hz; not larger: junction leakage onto
*     the virtual ground at 125 C is ~0.1-1 nA);
*   - the SC CMFB node cmc has no DC path, so for the operating point it is tied through
*     10 MOhm (x1.cmc, an inner net of the cell) to a replica of the CMFB's equilibrium,
*     cmc = vbn + out_cm - vcm (the charge balance the switched caps reach in operation),
*     clamped to 0..0.6 V. Both elements act far below the
*     loop's unity-gain frequency, and the circuit is symmetric, so the differential loop
*     gain does not see them.
* T = -v(vg_diff) / v(i_diff).  pm = 180 + phase(T) at |T| = 1; pm_deg and gbw_khz are those
* of the range with the smaller margin.
* a0_db: the OTA's own differential gain v(out_diff)/v(i_diff) at 10 mHz (below its dominant pole;
* its output sees only capacitors, as in operation).
* i_ota1_ua: current into the k1 copy's vdd pin, from a transient with all controls static.

.include benches/lib/ideal_bias.inc

vsup vdd 0 {vdd}
xbias vdd 0 vbp vbn vbpc vbnc vcm ideal_bias
vchop chop 0 {vdd}
vchopb chopb 0 0
vcf1 cf1 0 0
vcf1b cf1b 0 {vdd}
vcf2 cf2 0 {vdd}
vcf2b cf2b 0 0

* ---- range k1
vi1 vdd1 vdd 0
x1 vdd1 0 a1p a1n o1p o1n vcm vbp vbn vbpc vbnc chop chopb cf1 cf1b cf2 cf2b ota1
vj1p a1p g1p dc 0 ac 0.5
vj1n a1n g1n dc 0 ac 0.5 180
cs1p g1p vcm 3p
cs1n g1n vcm 3p
cf1p g1p vcm 0.5p
cf1n g1n vcm 0.5p
ci1p o1n g1p 4p
ci1n o1p g1n 4p
rd1p g1p sv1p 100Meg
rd1n g1n sv1n 100Meg
esv1p sv1p 0 o1n 0 1
esv1n sv1n 0 o1p 0 1
cl1p o1p 0 1p
cl1n o1n 0 1p
rcm1 x1.cmc cmr1 10Meg
ecm1 cmr1 0 vol='max(0, min(0.6, v(vbn) + (v(o1p) + v(o1n))/2 - v(vcm)))'

* ---- range k2
vi2 vdd2 vdd 0
x2 vdd2 0 a2p a2n o2p o2n vcm vbp vbn vbpc vbnc chop chopb cf1 cf1b cf2 cf2b ota1
vj2p a2p g2p dc 0 ac 0.5
vj2n a2n g2n dc 0 ac 0.5 180
cs2p g2p vcm 3p
cs2n g2n vcm 3p
cf2p g2p vcm 1p
cf2n g2n vcm 1p
ci2p o2n g2p 8p
ci2n o2p g2n 8p
rd2p g2p sv2p 100Meg
rd2n g2n sv2n 100Meg
esv2p sv2p 0 o2n 0 1
esv2n sv2n 0 o2p 0 1
cl2p o2p 0 1p
cl2n o2n 0 1p
rcm2 x2.cmc cmr2 10Meg
ecm2 cmr2 0 vol='max(0, min(0.6, v(vbn) + (v(o2p) + v(o2n))/2 - v(vcm)))'

* start the operating point search at the intended bias: from zero, with the replica
* unclamped, the search found a spurious solution at ff 125 C (cmc and vbn above vdd)
.nodeset v(o1p)=0.45 v(o1n)=0.45 v(o2p)=0.45 v(o2n)=0.45 v(vbn)=0.25
.control
set noaskquit
set fail = 0
op
let ocm1_mv = 1000*((v(o1p) + v(o1n))/2 - v(vcm))
let ocm2_mv = 1000*((v(o2p) + v(o2n))/2 - v(vcm))
* operating point of the k1 copy, for the headroom notes
let v_tail = v(x1.tail)
let v_fold = v(x1.d1)
let v_ptop = v(x1.u1)
let v_cmc = v(x1.cmc)
let v_bn = v(vbn)
let v_bnc = v(vbnc)
let v_bp = v(vbp)
let v_bpc = v(vbpc)
let v_vg = v(g1p)
print ocm1_mv ocm2_mv v_tail v_fold v_ptop v_cmc v_bn v_bnc v_bp v_bpc v_vg
if abs(ocm1_mv) > 50
  set fail = 1
end
if abs(ocm2_mv) > 50
  set fail = 1
end

* idle current from a transient (controls static)
tran 20n 4u
let iv = -i(vi1)
let iq = -1
meas tran iq avg iv from=2u to=4u
if iq > 0
  let i_ota1_ua = iq * 1e6
  print i_ota1_ua
else
  echo "i_ota1_ua = FAIL"
  set fail = 1
end

ac dec 40 10m 100Meg
let t1 = -(v(g1p) - v(g1n)) / (v(a1p) - v(a1n))
let t2 = -(v(g2p) - v(g2n)) / (v(a2p) - v(a2n))
let a1 = (v(o1p) - v(o1n)) / (v(a1p) - v(a1n))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1) * 180 / pi
let t2ph = cph(t2) * 180 / pi
let a1db = db(a1)
* sentinels: a failed meas leaves these untouched
let f1 = -1
let f2 = -1
let ph1 = -1000
let ph2 = -1000
meas ac f1 when t1db=0 fall=1
meas ac f2 when t2db=0 fall=1
if f1 > 0
  meas ac ph1 find t1ph at=f1
end
if f2 > 0
  meas ac ph2 find t2ph at=f2
end
if f1 > 0 and f2 > 0 and ph1 > -999 and ph2 > -999
  let pm_k1_deg = 180 + ph1
  let pm_k2_deg = 180 + ph2
  let pm_deg = pm_k1_deg
  let gbw_khz = f1 / 1000
  if pm_k2_deg < pm_k1_deg
    let pm_deg = pm_k2_deg
    let gbw_khz = f2 / 1000
  end
  let gbw_k1_khz = f1 / 1000
  let gbw_k2_khz = f2 / 1000
  print pm_deg pm_k1_deg pm_k2_deg gbw_khz gbw_k1_khz gbw_k2_khz
else
  echo "pm_deg = FAIL"
  echo "pm_k1_deg = FAIL"
  echo "pm_k2_deg = FAIL"
  echo "gbw_khz = FAIL"
  set fail = 1
end
* OTA open-loop gain at 10 mHz (first point), below its dominant pole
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
