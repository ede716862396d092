*=====================================================================
* ota2_pm.sp  second-integrator loop gain on the real bias
*=====================================================================
* int2 frozen in its integrating phase (p1, p1d, cf1 on) with the modulator's own input cap,
* integrating caps and gates, on its own bias. The loop is broken by a differential voltage
* injection between each virtual ground and the OTA pin. The DC helpers act far below the
* loop's unity-gain frequency: 100 Mohm from each virtual ground to a buffered copy of the
* opposite output, and 10 Mohm from the inner CMFB net cmc to a clamped replica of the SC loop's
* equilibrium. A second copy has its outputs held 0.2 V apart (int2's full swing) by an offset
* in that DC path, for the gain at swing.

.include spice/modulator.sp

*--- one int2 in its integrating phase ----------------------------------
.subckt int2_p1 vdd params: voff=0
vpd   pd    0     0
vpdb  pdb   0     {vdd}
vhi   hi    0     {vdd}
xbias vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias
xcvcm vcm 0 cu8

* input caps, int1's side on vcm
xc2p  t2p  b2p  cu1
xu1p  y1p  b2p  0 hi vdd 0 mod_tg
xu2p  vcm  b2p  hi 0 vdd 0 mod_tg
xu3p  vcm  t2p  0 hi vdd 0 mod_tg
xu4p  t2p  gn   hi 0 vdd 0 mod_tg
xc2n  t2n  b2n  cu1
xu1n  y1n  b2n  0 hi vdd 0 mod_tg
xu2n  vcm  b2n  hi 0 vdd 0 mod_tg
xu3n  vcm  t2n  0 hi vdd 0 mod_tg
xu4n  t2n  gp   hi 0 vdd 0 mod_tg
vy1p  y1p  vcm  0
vy1n  y1n  vcm  0

* integrating caps, reset and DECIDE gates (off)
xi2p  gp   outn cu4
xi2n  gn   outp cu4
xr2p  gp   outn 0 hi vdd 0 mod_tg
xr2n  gn   outp 0 hi vdd 0 mod_tg
xd2p  gp   outn 0 hi vdd 0 mod_tg
xd2n  gn   outp 0 hi vdd 0 mod_tg

* CIFF gates on the outputs (off in p1)
xv2p  outp s2p  0 hi vdd 0 mod_tg
xv2n  outn s2n  0 hi vdd 0 mod_tg
xa2p  cinp s2p  cu2
xa2n  cinn s2n  cu2
xw2p  vcm  s2p  hi 0 vdd 0 mod_tg
xw2n  vcm  s2n  hi 0 vdd 0 mod_tg
xz1p  vcm  cinp hi 0 vdd 0 mod_tg
xz1n  vcm  cinn hi 0 vdd 0 mod_tg

* loop break
vjp   ap   gp   dc 0 ac 0.5
vjn   an   gn   dc 0 ac 0.5 180
vio   vdd  vo   0
xota  vo 0 ap an outp outn vcm vbp vbn hi 0 0 hi ota2

* DC helpers
rdp   gp   svp  100Meg
rdn   gn   svn  100Meg
esvp  svp  0    vol='v(outn) - {voff}'
esvn  svn  0    vol='v(outp) + {voff}'
rcm   xota.cmc cmr 10Meg
ecm   cmr  0    vol='max(0, min(0.6, v(vbn) + (v(outp) + v(outn))/2 - v(vcm)))'
.ends int2_p1

*--- quiescent and full swing -------------------------------------------
vsup  vdd   0     {vdd}
xq    vdd   int2_p1 voff=0
xs    vdd   int2_p1 voff=0.1

.nodeset v(xq.outp)=0.45 v(xq.outn)=0.45 v(xs.outp)=0.35 v(xs.outn)=0.55
+ v(xq.vbn)=0.25 v(xs.vbn)=0.25

.control
set noaskquit
set fail = 0
op
let ocm_mv   = 1000*((v(xq.outp) + v(xq.outn))/2 - v(xq.vcm))
let swing_mv = 1000*(v(xs.outp) - v(xs.outn))
let vcm_v    = v(xq.vcm)
let v_tail   = v(xq.xota.ns)
let v_cmc    = v(xq.xota.cmc)
let v_bn     = v(xq.vbn)
print ocm_mv swing_mv vcm_v v_tail v_cmc v_bn
if abs(ocm_mv) > 50 or abs(abs(swing_mv) - 200) > 20
  set fail = 1
end

* idle current, from a transient with every control static
tran 20n 4u
let iv = i(v.xq.vio)
let iq = -1
meas tran iq avg iv from=2u to=4u
if iq > 0
  let i_ota2_ua = iq * 1e6
  print i_ota2_ua
else
  echo "i_ota2_ua = FAIL"
  set fail = 1
end

* loop gain
ac dec 40 10m 100Meg
let tq   = -(v(xq.gp) - v(xq.gn)) / (v(xq.ap) - v(xq.an))
let aq   = (v(xq.outp) - v(xq.outn)) / (v(xq.ap) - v(xq.an))
let as   = (v(xs.outp) - v(xs.outn)) / (v(xs.ap) - v(xs.an))
let tqdb = db(tq)
let tqph = cph(tq) * 180 / pi
let aqdb = db(aq)
let asdb = db(as)
let fc   = -1
let phc  = -1000
meas ac fc when tqdb=0 fall=1
if fc > 0
  meas ac phc find tqph at=fc
end

* figures
if fc > 0 and phc > -999
  let pm_deg = 180 + phc
  let gbw_khz = fc / 1000
  print pm_deg gbw_khz
else
  echo "pm_deg = FAIL"
  set fail = 1
end
let a0_db = aqdb[0]
let a0_swing_db = asdb[0]
if a0_db > 0 and a0_swing_db > 0
  print a0_db a0_swing_db
else
  echo "a0_db = FAIL"
  set fail = 1
end
if $fail = 1
  echo "ota2_pm: FAILED (a measure failed, or an output is off its operating point)"
  quit 1
end
.endc
.end
