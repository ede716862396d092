* ota2 bench: open-loop gain, loop gain / phase margin in the integrating phase, step settling of
* the second integrator with the real SC CMFB, output common mode, supply current.
* Loads (architecture): int2 input cap 2 Cu = 0.5 pF, integrating cap 4 Cu = 1 pF, output load 0.5 pF
* a side (Cu = 250 fF MIM). Biases from benches/lib/ideal_bias.inc.
*
* x1 (AC): integrator loop in its integrating phase, voltage injection at the OTA inputs
*   (T = -v(sp)/v(g); the gates, ~0.1-0.3 pF for 64 um2 in weak inversion, are a high impedance
*   next to the feedback network's 1.5 pF, so the error in T is a few per cent at most).
*   10 Gohm across each Cint fixes the DC point (corner 10 Hz, far below the crossover; 1 Tohm let
*   the input pair's gate leakage lift the input CM by 0.2 V at ss). Its SC CMFB is frozen in the
*   cf1 state and its cmc is held by the DC equivalent of the SC loop (cmc - Vocm = vbn - vcm).
* x2 (transient): the integrator switched at the 16-slot timing with the OTA's own SC CMFB. The same
*   DC equivalent holds cmc only for t < 0.5 us, so that the transient starts from a defined point;
*   from then on the SC loop alone sets the common mode. Integrator reset for the first 2 cycles, a
*   0.2 V differential input is sampled in cycle 4 and transferred in its p2, which is held on to
*   160 us so that the settled value is known. During that hold the SC CMFB gets no refresh and
*   leakage (ff 125 C) walks the common mode and, through it, the differential output slowly
*   (a few uV/us, linear); the settled line is therefore fitted on 130-159.5 us and extrapolated
*   back: settle_err_rel = |v(t_p2 + 8 us) - line(t_p2 + 8 us)| / |step|.
* x3: power-down (vbp = vdd, vbn = vss, all controls low): i_pd_na.
* x4: the x1 loop held at a differential output of +0.35 V (int2's full swing): a0_swing_db.
.include benches/lib/ideal_bias.inc
.param T=1.5625u Cu=250f

vddb vddb 0 {vdd}
xb   vddb 0 vbp vbn vbpc vbnc vcm ideal_bias
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* ---------------- x1: AC loop, integrating phase ----------------
vc1   c1  0 {vdd}
vc1b  c1b 0 0
vc2   c2  0 0
vc2b  c2b 0 {vdd}
x1 vdd1 0 gp gn aop aon vcm vbp vbn c1 c1b c2 c2b ota2
vinjp spp gp dc 0 ac 0.5
vinjn spn gn dc 0 ac -0.5
* Cint 4 Cu from each output back to the opposite input (negative feedback)
xci1p aon spp cap_cmim w=25.8u l=25.8u
xci1n aop spn cap_cmim w=25.8u l=25.8u
rdcp  aon spp 1e10
rdcn  aop spn 1e10
* Cin 2 Cu: its input plate is at vcm (a-c ground) in the integrating phase
xcs1p spp vcm cap_cmim w=18.2u l=18.2u
xcs1n spn vcm cap_cmim w=18.2u l=18.2u
cl1p  aop 0 0.5p
cl1n  aon 0 0.5p
bsrv1 x1.cmc 0 v = v(vbn) + 0.5*(v(aop)+v(aon)) - v(vcm)

* ---------------- x4: the same loop held at a differential output of +0.35 V ----------------
* (int2's full swing: outputs at 0.625 / 0.275 V). DC sources in series with the 10 Gohm set
* the DC output difference and leave the inputs at vcm; gain there: a0_swing_db.
vdd4 vdd4 0 {vdd}
x4 vdd4 0 gp4 gn4 aop4 aon4 vcm vbp vbn c1 c1b c2 c2b ota2
vinjp4 spp4 gp4 dc 0 ac 0.5
vinjn4 spn4 gn4 dc 0 ac -0.5
xci4p aon4 spp4 cap_cmim w=25.8u l=25.8u
xci4n aop4 spn4 cap_cmim w=25.8u l=25.8u
vofp  aon4 rop4 dc -0.175
vofn  aop4 ron4 dc 0.175
rdc4p rop4 spp4 1e10
rdc4n ron4 spn4 1e10
xcs4p spp4 vcm cap_cmim w=18.2u l=18.2u
xcs4n spn4 vcm cap_cmim w=18.2u l=18.2u
cl4p  aop4 0 0.5p
cl4n  aon4 0 0.5p
bsrv4 x4.cmc 0 v = v(vbn) + 0.5*(v(aop4)+v(aon4)) - v(vcm)

* ---------------- x2: switched integrator, transient ----------------
* slot phases (slots 0..15 of 25 us): p1 slots 1-6, p1d 1-7, p2 9-14, p2d 9-15; rise/fall 20 ns
vp1n  p1n  0 pulse(0 {vdd} {1*T}  20n 20n {6*T-20n} {16*T})
vp1dn p1dn 0 pulse(0 {vdd} {1*T}  20n 20n {7*T-20n} {16*T})
vp2n  p2n  0 pulse(0 {vdd} {9*T}  20n 20n {6*T-20n} {16*T})
vp2dn p2dn 0 pulse(0 {vdd} {9*T}  20n 20n {7*T-20n} {16*T})
* hold of the step cycle's integrating phase (cycle 4: from 100 us + 9T to the end)
vext  ext  0 pwl(0 0 {100u+9*T} 0 {100u+9*T+20n} {vdd})
bp1  p1  0 v = min(v(p1n),  {vdd} - v(ext))
bp1d p1d 0 v = min(v(p1dn), {vdd} - v(ext))
bp2  p2  0 v = max(v(p2n),  v(ext))
bp2d p2d 0 v = max(v(p2dn), v(ext))
bp1b p1b 0 v = {vdd} - v(p1)
bp2b p2b 0 v = {vdd} - v(p2)
* integrator reset for cycles 0-1
vrst rsti 0 pwl(0 {vdd} 50u {vdd} 50.02u 0)
* start-up hold of cmc (t < 0.5 us)
vsrv srvc 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
bsrv2 srv2 0 v = v(vbn) + 0.5*(v(op)+v(on)) - v(vcm)
ssrv  x2.cmc srv2 srvc 0 swb
* differential input: 0 until cycle 4, then 0.2 V (sampled in cycle 4's p1)
vin  vind 0 pwl(0 0 100.2u 0 100.3u 0.2)
bip  ip 0 v = v(vcm) + 0.5*v(vind)
bin  in 0 v = v(vcm) - 0.5*v(vind)

x2 vdd2 0 smp smn op on vcm vbp vbn p1 p1b p2 p2b ota2
* input branch, bottom-plate sampling: p1: top plate (summing side) to vcm, p1d: input to vi;
* p2: top plate to the summing node, p2d: input plate to vcm
xcsp  tp  bpp cap_cmim w=18.2u l=18.2u
xcsn  tn  bpn cap_cmim w=18.2u l=18.2u
s1p  bpp ip  p1d 0 swb
s1n  bpn in  p1d 0 swb
s2p  tp  vcm p1  0 swb
s2n  tn  vcm p1  0 swb
s3p  tp  smp p2  0 swb
s3n  tn  smn p2  0 swb
s4p  bpp vcm p2d 0 swb
s4n  bpn vcm p2d 0 swb
* integrating caps (input smp drives outn internally; feedback from on to smp) and reset switches
xcip on  smp cap_cmim w=25.8u l=25.8u
xcin op  smn cap_cmim w=25.8u l=25.8u
srp  on  smp rsti 0 swb
srn  op  smn rsti 0 swb
cl2p op 0 0.5p
cl2n on 0 0.5p

* ---------------- x3: power-down (vbp = vdd, vbn = vss, every control low) ----------------
vdd3 vdd3 0 {vdd}
vpdp pdp 0 {vdd}
x3 vdd3 0 vcm vcm pop pon vcm pdp 0 0 0 0 0 ota2
.model swb sw vt={vdd/2} vh=0.05 ron=1k roff=1e13

.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8
.save v(aop4) v(aon4) v(gp4) v(gn4) v(aop) v(aon) v(spp) v(spn) v(gp) v(gn) v(op) v(on) v(smp) v(smn) v(vcm) i(vdd1) i(vdd2) i(vdd3)

.control
set fail = 0
* ---- AC: open-loop gain and loop gain in the integrating phase ----
ac dec 20 0.1 100meg
let vg  = v(gp) - v(gn)
let aol = (v(aop) - v(aon)) / vg
let tl  = -(v(spp) - v(spn)) / vg
let aoldb = db(aol)
let aol4db = db((v(aop4) - v(aon4)) / (v(gp4) - v(gn4)))
let tldb  = db(tl)
let tlph  = 180/pi*cph(tl)
let aolph = 180/pi*cph(aol)
* a failed meas keeps its old value: preset every one, check it moved
let a0_db = -999
let ugf_hz = -1
let fc_hz = -1
meas ac a0_db find aoldb at=1
let a0_swing_db = -999
meas ac a0_swing_db find aol4db at=1
meas ac ugf_hz when aoldb=0 fall=1
meas ac fc_hz when tldb=0 fall=1
if fc_hz lt 0 | ugf_hz lt 0 | a0_db lt -900 | a0_swing_db lt -900
  set fail = 1
  echo "FAIL: open-loop gain or loop-gain crossover not found"
  let fc_hz = 1
end
meas ac ph_fc find tlph at=fc_hz
let pm_deg = 180 + ph_fc
let ugf_khz = ugf_hz/1000
let fc_khz = fc_hz/1000
print a0_db a0_swing_db ugf_khz fc_khz pm_deg

* ---- transient: switched integrator with the SC CMFB ----
tran 20n 160u 0 50n
let v_pre = -9
let v_8us = -9
let v_end15 = -9
let v_fin = -9
let v_130 = -9
* quiescent figures from cycle 3 (75-100 us), before the step
meas tran i2avg avg i(vdd2) from=75u to=100u
let i_ota2_ua = -i2avg*1e6
meas tran i3avg avg i(vdd3) from=75u to=100u
let i_pd_na = -i3avg*1e9
let vod = v(op) - v(on)
let voc = 0.5*(v(op) + v(on))
meas tran v_pre  find vod at=114.0u
meas tran v_8us  find vod at=122.0625u
meas tran v_end15 find vod at=123.4375u
meas tran v_fin  find vod at=159.5u
meas tran v_130  find vod at=130u
meas tran voc_pre find voc at=113u
meas tran voc_fin find voc at=159.5u
meas tran vcm_v  find v(vcm) at=113u
let drift = (v_fin - v_130)/29.5u
let v_ref8  = v_130 + drift*(122.0625u - 130u)
let v_ref15 = v_130 + drift*(123.4375u - 130u)
let step = v_ref8 - v_pre
let settle_err_rel = abs(v_8us - v_ref8)/abs(step)
let settle_err_rel_15T = abs(v_end15 - v_ref15)/abs(step)
let hold_drift_uv_per_us = drift*1e6*1e-6
let cm_err_mv = (voc_pre - vcm_v)*1000
let cm_err_fin_mv = (voc_fin - vcm_v)*1000
let step_mv = step*1000
let offset_out_mv = v_pre*1000
* ideal step 0.2 V x Cin/Cint = 0.1 V (the integrator inverts: the step is negative); the shortfall
* is the finite gain over the step's swing, plus 0.3 % of MIM perimeter in the Cin/Cint ratio
let gain_err_rel = 1 - abs(step)/0.1
print i_ota2_ua i_pd_na step_mv settle_err_rel settle_err_rel_15T hold_drift_uv_per_us cm_err_mv cm_err_fin_mv offset_out_mv gain_err_rel
if abs(step) lt 0.05 | v_pre = -9 | v_8us = -9 | v_fin = -9 | v_130 = -9
  set fail = 1
  echo "FAIL: integrator step missing"
end
if $fail = 1
  echo "ota2_bench_fail = 1"
  quit 1
end
echo "ota2_bench_fail = 0"
.endc
.end
