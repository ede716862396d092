*=====================================================================
* core.sp  core sampled by int1's gates, all 18 DEM states
*=====================================================================
* The real bias and core drive the modulator's Cs and Cfb arrays (k2, the larger Cfb, and
* fb = 1, the largest swing on vbe0) through the modulator's gates at slot timing. The top
* plates go to vcm in both phases, as the virtual grounds sit there.
*   0-100 us     DEM state p0 s0 from a zero state; cycle 3 (75-100 us) gives the sample errors
*   100-150 us   phases frozen in p2/p2d: the static vbe0, vbe1 they are compared with
*   150-600 us   one cycle in each DEM state k = 9 swp + p, dem = onehot(p) XOR swp; dVBE read at
*                the end of each cycle's p2d
* A sample error is the core node's voltage when its bottom-plate gate opens (p1d or p2d
* falling) minus the static value.

.include spice/modulator.sp

.param tslot=1.5625u tcyc=25u tr=10n

*--- bias and core ------------------------------------------------------
vdd   vdd   0     {vdd}
vddc  vddc  0     {vdd}
vhi   hi    0     {vdd}
vpd   pd    0     0
vpdb  pdb   0     {vdd}
xb    vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias
xc    vddc 0 vbp dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+     dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b swp swpb vbe0 vbe1 core
xcvcm vcm 0 cu8

*--- DEM state ------------------------------------------------------------
vd0   dem0  0 pwl(0u {vdd} 175u {vdd} 175.1u 0 400u 0 400.1u {vdd})
vd0b  dem0b 0 pwl(0u 0 175u 0 175.1u {vdd} 400u {vdd} 400.1u 0)
vd1   dem1  0 pwl(0u 0 175u 0 175.1u {vdd} 200u {vdd} 200.1u 0 375u 0 375.1u {vdd} 400u {vdd} 400.1u 0 425u 0 425.1u {vdd})
vd1b  dem1b 0 pwl(0u {vdd} 175u {vdd} 175.1u 0 200u 0 200.1u {vdd} 375u {vdd} 375.1u 0 400u 0 400.1u {vdd} 425u {vdd} 425.1u 0)
vd2   dem2  0 pwl(0u 0 200u 0 200.1u {vdd} 225u {vdd} 225.1u 0 375u 0 375.1u {vdd} 425u {vdd} 425.1u 0 450u 0 450.1u {vdd})
vd2b  dem2b 0 pwl(0u {vdd} 200u {vdd} 200.1u 0 225u 0 225.1u {vdd} 375u {vdd} 375.1u 0 425u 0 425.1u {vdd} 450u {vdd} 450.1u 0)
vd3   dem3  0 pwl(0u 0 225u 0 225.1u {vdd} 250u {vdd} 250.1u 0 375u 0 375.1u {vdd} 450u {vdd} 450.1u 0 475u 0 475.1u {vdd})
vd3b  dem3b 0 pwl(0u {vdd} 225u {vdd} 225.1u 0 250u 0 250.1u {vdd} 375u {vdd} 375.1u 0 450u 0 450.1u {vdd} 475u {vdd} 475.1u 0)
vd4   dem4  0 pwl(0u 0 250u 0 250.1u {vdd} 275u {vdd} 275.1u 0 375u 0 375.1u {vdd} 475u {vdd} 475.1u 0 500u 0 500.1u {vdd})
vd4b  dem4b 0 pwl(0u {vdd} 250u {vdd} 250.1u 0 275u 0 275.1u {vdd} 375u {vdd} 375.1u 0 475u 0 475.1u {vdd} 500u {vdd} 500.1u 0)
vd5   dem5  0 pwl(0u 0 275u 0 275.1u {vdd} 300u {vdd} 300.1u 0 375u 0 375.1u {vdd} 500u {vdd} 500.1u 0 525u 0 525.1u {vdd})
vd5b  dem5b 0 pwl(0u {vdd} 275u {vdd} 275.1u 0 300u 0 300.1u {vdd} 375u {vdd} 375.1u 0 500u 0 500.1u {vdd} 525u {vdd} 525.1u 0)
vd6   dem6  0 pwl(0u 0 300u 0 300.1u {vdd} 325u {vdd} 325.1u 0 375u 0 375.1u {vdd} 525u {vdd} 525.1u 0 550u 0 550.1u {vdd})
vd6b  dem6b 0 pwl(0u {vdd} 300u {vdd} 300.1u 0 325u 0 325.1u {vdd} 375u {vdd} 375.1u 0 525u 0 525.1u {vdd} 550u {vdd} 550.1u 0)
vd7   dem7  0 pwl(0u 0 325u 0 325.1u {vdd} 350u {vdd} 350.1u 0 375u 0 375.1u {vdd} 550u {vdd} 550.1u 0 575u 0 575.1u {vdd})
vd7b  dem7b 0 pwl(0u {vdd} 325u {vdd} 325.1u 0 350u 0 350.1u {vdd} 375u {vdd} 375.1u 0 550u 0 550.1u {vdd} 575u {vdd} 575.1u 0)
vd8   dem8  0 pwl(0u 0 350u 0 350.1u {vdd} 575u {vdd} 575.1u 0)
vd8b  dem8b 0 pwl(0u {vdd} 350u {vdd} 350.1u 0 575u 0 575.1u {vdd})
vsw   swp   0 pwl(0 0 375u 0 375.1u {vdd})
vswb  swpb  0 pwl(0 {vdd} 375u {vdd} 375.1u 0)

*--- phases (frozen in p2/p2d from 100 to 150 us) ---------------------------
vp1s  p1s   0     pulse(0 {vdd} {1*tslot} {tr} {tr} {6*tslot-tr} {tcyc})
vp1ds p1ds  0     pulse(0 {vdd} {1*tslot} {tr} {tr} {7*tslot-tr} {tcyc})
vp2s  p2s   0     pulse(0 {vdd} {9*tslot} {tr} {tr} {6*tslot-tr} {tcyc})
vp2ds p2ds  0     pulse(0 {vdd} {9*tslot} {tr} {tr} {7*tslot-tr} {tcyc})
vfrz  frz   0     pwl(0 0 100u 0 {100u+tr} {vdd} 150u {vdd} {150u+tr} 0)
bp1   p1    0     v = min(v(p1s), {vdd} - v(frz))
bp1d  p1d   0     v = min(v(p1ds), {vdd} - v(frz))
bp2   p2    0     v = max(v(p2s), v(frz))
bp2d  p2d   0     v = max(v(p2ds), v(frz))
bp1b  p1b   0     v = {vdd} - v(p1)
bp1db p1db  0     v = {vdd} - v(p1d)
bp2b  p2b   0     v = {vdd} - v(p2)
bp2db p2db  0     v = {vdd} - v(p2d)

*--- int1's sampling network, k2, fb = 1 -------------------------------------
xfb1  vbe0 m    hi 0 vdd 0 mod_tgs
xfb0  m    0    0 0 mod_sn
xcsp  tp   bsp  cu12
xs1p  vbe1 bsp  p1d p1db vdd 0 mod_tgs
xs2p  vbe0 bsp  p2d p2db vdd 0 mod_tgs
xcfp  tp   bfp  cu2
xf1p  m    bfp  p1d p1db vdd 0 mod_tgs
xf2p  bfp  0    p2d 0 mod_sn
xcxp  tp   bxp  cu2
xx1p  bfp  bxp  hi 0 vdd 0 mod_tgs
xt1p  vcm  tp   p1 p1b vdd 0 mod_tg
xt2p  tp   vcm  p2 p2b vdd 0 mod_tg
xcsn  tn   bsn  cu12
xs1n  vbe0 bsn  p1d p1db vdd 0 mod_tgs
xs2n  vbe1 bsn  p2d p2db vdd 0 mod_tgs
xcfn  tn   bfn  cu2
xf1n  bfn  0    p1d 0 mod_sn
xf2n  m    bfn  p2d p2db vdd 0 mod_tgs
xcxn  tn   bxn  cu2
xx1n  bfn  bxn  hi 0 vdd 0 mod_tgs
xt1n  vcm  tn   p1 p1b vdd 0 mod_tg
xt2n  tn   vcm  p2 p2b vdd 0 mod_tg

.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14
.control
set noaskquit
save vbe0 vbe1 m vbp vddc xc.u1 i(vddc)
tran 10n 600u 0 50n uic
let dv = v(vbe0) - v(vbe1)
let ic = -i(vddc)
let vds1 = v(vddc) - v(xc.u1)
let ok = 1

* sample errors, state p0 s0
let e0a = -1
let e1a = -1
let ema = -1
let e0b = -1
let e1b = -1
let emb = -1
let r0 = -1
let r1 = -1
let dip = -1
meas tran e0a find v(vbe0) at=87.49u
meas tran e1a find v(vbe1) at=87.49u
meas tran ema find v(m) at=87.49u
meas tran e0b find v(vbe0) at=99.99u
meas tran e1b find v(vbe1) at=99.99u
meas tran emb find v(m) at=99.99u
meas tran r0 find v(vbe0) at=149.9u
meas tran r1 find v(vbe1) at=149.9u
meas tran dip min v(vbe0) from=75u to=100u
let e0c = -1
let e1c = -1
let pa = -1
let pc = -1
let pr = -1
meas tran e0c find v(vbe0) at=84u
meas tran e1c find v(vbe1) at=84u
meas tran pa find v(vbp) at=87.49u
meas tran pc find v(vbp) at=84u
meas tran pr find v(vbp) at=149.9u
if e0a < 0 or e1a < 0 or ema < 0 or e0b < 0 or e1b < 0 or emb < 0 or r0 < 0 or r1 < 0 or dip < 0
  let ok = 0
end
if e0c < 0 or e1c < 0 or pa < 0 or pc < 0 or pr < 0
  let ok = 0
end
let vbe0_p1_err_uv = 1e6*(e0a - r0)
let vbe1_p1_err_uv = 1e6*(e1a - r1)
let vbe0_p2_err_uv = 1e6*(e0b - r0)
let vbe1_p2_err_uv = 1e6*(e1b - r1)
let m_p1_err_uv = 1e6*(ema - r0)
let m_p2_err_uv = 1e6*(emb - r0)
let dvbe_sample_err_uv = abs((vbe1_p1_err_uv - vbe0_p2_err_uv) - (vbe0_p1_err_uv - vbe1_p2_err_uv))/2
let vbe0_dip_mv = 1000*(r0 - dip)
print vbe0_p1_err_uv vbe1_p1_err_uv vbe0_p2_err_uv vbe1_p2_err_uv m_p1_err_uv m_p2_err_uv
print dvbe_sample_err_uv vbe0_dip_mv

* drift over the last 3.5 us of p1d: near zero when the error above is a static shift
let vbe0_p1_drift_uv = 1e6*(e0a - e0c)
let vbe1_p1_drift_uv = 1e6*(e1a - e1c)
let vbp_p1_err_uv = 1e6*(pa - pr)
let vbp_84us_err_uv = 1e6*(pc - pr)
print vbe0_p1_drift_uv vbe1_p1_drift_uv vbp_p1_err_uv vbp_84us_err_uv

* recovery of vbe0 after the p1d edge of cycle 3, to 5 uV of its static value
* The last crossing can be the kick of the p1 edge at 85.94 us, which couples through Cs.
let lvl = r0 - 5e-6
let trec = -1
meas tran trec when v(vbe0)=$&lvl rise=LAST from=76.5625u to=87.49u
if trec > 0
  let vbe0_recover_us = 1e6*(trec - 76.5625e-6)
  print vbe0_recover_us
else
  echo "vbe0 is not within 5 uV of its static value by the end of p1d"
  let vbe0_recover_us = 10.9
  print vbe0_recover_us
end

* the 18 DEM states
let dvbe_p0_s0 = -1
meas tran dvbe_p0_s0 find dv at=174.99u
let vb_0 = -1
meas tran vb_0 find v(vbe0) at=174.99u
let dvbe_p1_s0 = -1
meas tran dvbe_p1_s0 find dv at=199.99u
let vb_1 = -1
meas tran vb_1 find v(vbe0) at=199.99u
let dvbe_p2_s0 = -1
meas tran dvbe_p2_s0 find dv at=224.99u
let vb_2 = -1
meas tran vb_2 find v(vbe0) at=224.99u
let dvbe_p3_s0 = -1
meas tran dvbe_p3_s0 find dv at=249.99u
let vb_3 = -1
meas tran vb_3 find v(vbe0) at=249.99u
let dvbe_p4_s0 = -1
meas tran dvbe_p4_s0 find dv at=274.99u
let vb_4 = -1
meas tran vb_4 find v(vbe0) at=274.99u
let dvbe_p5_s0 = -1
meas tran dvbe_p5_s0 find dv at=299.99u
let vb_5 = -1
meas tran vb_5 find v(vbe0) at=299.99u
let dvbe_p6_s0 = -1
meas tran dvbe_p6_s0 find dv at=324.99u
let vb_6 = -1
meas tran vb_6 find v(vbe0) at=324.99u
let dvbe_p7_s0 = -1
meas tran dvbe_p7_s0 find dv at=349.99u
let vb_7 = -1
meas tran vb_7 find v(vbe0) at=349.99u
let dvbe_p8_s0 = -1
meas tran dvbe_p8_s0 find dv at=374.99u
let vb_8 = -1
meas tran vb_8 find v(vbe0) at=374.99u
let dvbe_p0_s1 = -1
meas tran dvbe_p0_s1 find dv at=399.99u
let vb_9 = -1
meas tran vb_9 find v(vbe0) at=399.99u
let dvbe_p1_s1 = -1
meas tran dvbe_p1_s1 find dv at=424.99u
let vb_10 = -1
meas tran vb_10 find v(vbe0) at=424.99u
let dvbe_p2_s1 = -1
meas tran dvbe_p2_s1 find dv at=449.99u
let vb_11 = -1
meas tran vb_11 find v(vbe0) at=449.99u
let dvbe_p3_s1 = -1
meas tran dvbe_p3_s1 find dv at=474.99u
let vb_12 = -1
meas tran vb_12 find v(vbe0) at=474.99u
let dvbe_p4_s1 = -1
meas tran dvbe_p4_s1 find dv at=499.99u
let vb_13 = -1
meas tran vb_13 find v(vbe0) at=499.99u
let dvbe_p5_s1 = -1
meas tran dvbe_p5_s1 find dv at=524.99u
let vb_14 = -1
meas tran vb_14 find v(vbe0) at=524.99u
let dvbe_p6_s1 = -1
meas tran dvbe_p6_s1 find dv at=549.99u
let vb_15 = -1
meas tran vb_15 find v(vbe0) at=549.99u
let dvbe_p7_s1 = -1
meas tran dvbe_p7_s1 find dv at=574.99u
let vb_16 = -1
meas tran vb_16 find v(vbe0) at=574.99u
let dvbe_p8_s1 = -1
meas tran dvbe_p8_s1 find dv at=599.99u
let vb_17 = -1
meas tran vb_17 find v(vbe0) at=599.99u
let icore = -1
meas tran icore avg ic from=150u to=600u
let vdsu = -1
meas tran vdsu find vds1 at=149u
if icore < 0 or vdsu < 0
  let ok = 0
end
let dvbe_p0_s0_mv = dvbe_p0_s0*1000
if dvbe_p0_s0 < 0
  let ok = 0
end
let dvbe_p1_s0_mv = dvbe_p1_s0*1000
if dvbe_p1_s0 < 0
  let ok = 0
end
let dvbe_p2_s0_mv = dvbe_p2_s0*1000
if dvbe_p2_s0 < 0
  let ok = 0
end
let dvbe_p3_s0_mv = dvbe_p3_s0*1000
if dvbe_p3_s0 < 0
  let ok = 0
end
let dvbe_p4_s0_mv = dvbe_p4_s0*1000
if dvbe_p4_s0 < 0
  let ok = 0
end
let dvbe_p5_s0_mv = dvbe_p5_s0*1000
if dvbe_p5_s0 < 0
  let ok = 0
end
let dvbe_p6_s0_mv = dvbe_p6_s0*1000
if dvbe_p6_s0 < 0
  let ok = 0
end
let dvbe_p7_s0_mv = dvbe_p7_s0*1000
if dvbe_p7_s0 < 0
  let ok = 0
end
let dvbe_p8_s0_mv = dvbe_p8_s0*1000
if dvbe_p8_s0 < 0
  let ok = 0
end
let dvbe_p0_s1_mv = dvbe_p0_s1*1000
if dvbe_p0_s1 < 0
  let ok = 0
end
let dvbe_p1_s1_mv = dvbe_p1_s1*1000
if dvbe_p1_s1 < 0
  let ok = 0
end
let dvbe_p2_s1_mv = dvbe_p2_s1*1000
if dvbe_p2_s1 < 0
  let ok = 0
end
let dvbe_p3_s1_mv = dvbe_p3_s1*1000
if dvbe_p3_s1 < 0
  let ok = 0
end
let dvbe_p4_s1_mv = dvbe_p4_s1*1000
if dvbe_p4_s1 < 0
  let ok = 0
end
let dvbe_p5_s1_mv = dvbe_p5_s1*1000
if dvbe_p5_s1 < 0
  let ok = 0
end
let dvbe_p6_s1_mv = dvbe_p6_s1*1000
if dvbe_p6_s1 < 0
  let ok = 0
end
let dvbe_p7_s1_mv = dvbe_p7_s1*1000
if dvbe_p7_s1 < 0
  let ok = 0
end
let dvbe_p8_s1_mv = dvbe_p8_s1*1000
if dvbe_p8_s1 < 0
  let ok = 0
end
let dvbe_min_mv = dvbe_p0_s0_mv
if dvbe_p1_s0_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p1_s0_mv
end
if dvbe_p2_s0_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p2_s0_mv
end
if dvbe_p3_s0_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p3_s0_mv
end
if dvbe_p4_s0_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p4_s0_mv
end
if dvbe_p5_s0_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p5_s0_mv
end
if dvbe_p6_s0_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p6_s0_mv
end
if dvbe_p7_s0_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p7_s0_mv
end
if dvbe_p8_s0_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p8_s0_mv
end
if dvbe_p0_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p0_s1_mv
end
if dvbe_p1_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p1_s1_mv
end
if dvbe_p2_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p2_s1_mv
end
if dvbe_p3_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p3_s1_mv
end
if dvbe_p4_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p4_s1_mv
end
if dvbe_p5_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p5_s1_mv
end
if dvbe_p6_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p6_s1_mv
end
if dvbe_p7_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p7_s1_mv
end
if dvbe_p8_s1_mv < dvbe_min_mv
  let dvbe_min_mv = dvbe_p8_s1_mv
end
let dvbe_max_mv = dvbe_p0_s0_mv
if dvbe_p1_s0_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p1_s0_mv
end
if dvbe_p2_s0_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p2_s0_mv
end
if dvbe_p3_s0_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p3_s0_mv
end
if dvbe_p4_s0_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p4_s0_mv
end
if dvbe_p5_s0_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p5_s0_mv
end
if dvbe_p6_s0_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p6_s0_mv
end
if dvbe_p7_s0_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p7_s0_mv
end
if dvbe_p8_s0_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p8_s0_mv
end
if dvbe_p0_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p0_s1_mv
end
if dvbe_p1_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p1_s1_mv
end
if dvbe_p2_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p2_s1_mv
end
if dvbe_p3_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p3_s1_mv
end
if dvbe_p4_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p4_s1_mv
end
if dvbe_p5_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p5_s1_mv
end
if dvbe_p6_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p6_s1_mv
end
if dvbe_p7_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p7_s1_mv
end
if dvbe_p8_s1_mv > dvbe_max_mv
  let dvbe_max_mv = dvbe_p8_s1_mv
end
let dvbe_spread_mv = dvbe_max_mv - dvbe_min_mv
let dvbe_mean_mv = (dvbe_p0_s0_mv + dvbe_p1_s0_mv + dvbe_p2_s0_mv + dvbe_p3_s0_mv + dvbe_p4_s0_mv + dvbe_p5_s0_mv + dvbe_p6_s0_mv + dvbe_p7_s0_mv + dvbe_p8_s0_mv + dvbe_p0_s1_mv + dvbe_p1_s1_mv + dvbe_p2_s1_mv + dvbe_p3_s1_mv + dvbe_p4_s1_mv + dvbe_p5_s1_mv + dvbe_p6_s1_mv + dvbe_p7_s1_mv + dvbe_p8_s1_mv)/18
let vbe0_v = (vb_0 + vb_1 + vb_2 + vb_3 + vb_4 + vb_5 + vb_6 + vb_7 + vb_8 + vb_9 + vb_10 + vb_11 + vb_12 + vb_13 + vb_14 + vb_15 + vb_16 + vb_17)/18
let i_core_ua = icore*1e6
let vds_unit_mv = vdsu*1000
let vds_margin_mv = vds_unit_mv - 150
print dvbe_p0_s0_mv dvbe_p1_s0_mv dvbe_p2_s0_mv dvbe_p3_s0_mv dvbe_p4_s0_mv dvbe_p5_s0_mv
print dvbe_p6_s0_mv dvbe_p7_s0_mv dvbe_p8_s0_mv dvbe_p0_s1_mv dvbe_p1_s1_mv dvbe_p2_s1_mv
print dvbe_p3_s1_mv dvbe_p4_s1_mv dvbe_p5_s1_mv dvbe_p6_s1_mv dvbe_p7_s1_mv dvbe_p8_s1_mv
print dvbe_min_mv dvbe_max_mv dvbe_spread_mv dvbe_mean_mv vbe0_v i_core_ua vds_unit_mv vds_margin_mv
if ok = 0
  echo "core: FAILED (a measure failed or a dVBE is not positive)"
  quit 1
end
.endc
.end
