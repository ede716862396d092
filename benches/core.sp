* bench core: real bias + core through all 18 DEM states (R1)
* State k = 9*swp + p (p = 0..8 the DEM pointer), dem = onehot(p) XOR swp, held 20 us each
* after a 60 us start-up from a zero state (uic). Each state is read 1 us before its end.
* Prints dvbe_p<p>_s<swp>_mv, dvbe_min_mv (> 0 required, R1), dvbe_spread_mv, vbe0_v (mean over
* states), i_core_ua (core supply, mean over all states), vds_unit_mv of a unit feeding the
* 8-unit BJT and its margin over the plan's 0.15 V (vds_margin_mv).

.include benches/lib/ideal_bias.inc

vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}
vpd  pd   0 0
vpdb pdb  0 {vdd}
xb vdd 0 pd pdb vbp vbn vbpc vbnc vcm bias
xc vddc 0 vbp dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ dem0b dem1b dem2b dem3b dem4b dem5b dem6b dem7b dem8b swp swpb vbe0 vbe1 core
* the modulator's sampling load on the sensed nodes (switched in reality; static here)
cv0 vbe0 0 1p
cv1 vbe1 0 1p

vd0  dem0  0 pwl(0 {vdd} 80u {vdd} 80.1u 0 260u 0 260.1u {vdd})
vd0b dem0b 0 pwl(0 0 80u 0 80.1u {vdd} 260u {vdd} 260.1u 0)
vd1  dem1  0 pwl(0 0 80u 0 80.1u {vdd} 100u {vdd} 100.1u 0 240u 0 240.1u {vdd} 260u {vdd} 260.1u 0 280u 0 280.1u {vdd})
vd1b dem1b 0 pwl(0 {vdd} 80u {vdd} 80.1u 0 100u 0 100.1u {vdd} 240u {vdd} 240.1u 0 260u 0 260.1u {vdd} 280u {vdd} 280.1u 0)
vd2  dem2  0 pwl(0 0 100u 0 100.1u {vdd} 120u {vdd} 120.1u 0 240u 0 240.1u {vdd} 280u {vdd} 280.1u 0 300u 0 300.1u {vdd})
vd2b dem2b 0 pwl(0 {vdd} 100u {vdd} 100.1u 0 120u 0 120.1u {vdd} 240u {vdd} 240.1u 0 280u 0 280.1u {vdd} 300u {vdd} 300.1u 0)
vd3  dem3  0 pwl(0 0 120u 0 120.1u {vdd} 140u {vdd} 140.1u 0 240u 0 240.1u {vdd} 300u {vdd} 300.1u 0 320u 0 320.1u {vdd})
vd3b dem3b 0 pwl(0 {vdd} 120u {vdd} 120.1u 0 140u 0 140.1u {vdd} 240u {vdd} 240.1u 0 300u 0 300.1u {vdd} 320u {vdd} 320.1u 0)
vd4  dem4  0 pwl(0 0 140u 0 140.1u {vdd} 160u {vdd} 160.1u 0 240u 0 240.1u {vdd} 320u {vdd} 320.1u 0 340u 0 340.1u {vdd})
vd4b dem4b 0 pwl(0 {vdd} 140u {vdd} 140.1u 0 160u 0 160.1u {vdd} 240u {vdd} 240.1u 0 320u 0 320.1u {vdd} 340u {vdd} 340.1u 0)
vd5  dem5  0 pwl(0 0 160u 0 160.1u {vdd} 180u {vdd} 180.1u 0 240u 0 240.1u {vdd} 340u {vdd} 340.1u 0 360u 0 360.1u {vdd})
vd5b dem5b 0 pwl(0 {vdd} 160u {vdd} 160.1u 0 180u 0 180.1u {vdd} 240u {vdd} 240.1u 0 340u 0 340.1u {vdd} 360u {vdd} 360.1u 0)
vd6  dem6  0 pwl(0 0 180u 0 180.1u {vdd} 200u {vdd} 200.1u 0 240u 0 240.1u {vdd} 360u {vdd} 360.1u 0 380u 0 380.1u {vdd})
vd6b dem6b 0 pwl(0 {vdd} 180u {vdd} 180.1u 0 200u 0 200.1u {vdd} 240u {vdd} 240.1u 0 360u 0 360.1u {vdd} 380u {vdd} 380.1u 0)
vd7  dem7  0 pwl(0 0 200u 0 200.1u {vdd} 220u {vdd} 220.1u 0 240u 0 240.1u {vdd} 380u {vdd} 380.1u 0 400u 0 400.1u {vdd})
vd7b dem7b 0 pwl(0 {vdd} 200u {vdd} 200.1u 0 220u 0 220.1u {vdd} 240u {vdd} 240.1u 0 380u 0 380.1u {vdd} 400u {vdd} 400.1u 0)
vd8  dem8  0 pwl(0 0 220u 0 220.1u {vdd} 400u {vdd} 400.1u 0)
vd8b dem8b 0 pwl(0 {vdd} 220u {vdd} 220.1u 0 400u 0 400.1u {vdd})
vsw  swp  0 pwl(0 0 240u 0 240.1u {vdd})
vswb swpb 0 pwl(0 {vdd} 240u {vdd} 240.1u 0)

.options method=gear reltol=1e-4
.control
tran 0.1u 420u uic
let dv = v(vbe0) - v(vbe1)
let ic = -i(vddc)
let vds1 = v(vddc) - v(xc.u1)

let dvbe_p0_s0 = -1
meas tran dvbe_p0_s0 find dv at=79u
let vb_0 = -1
meas tran vb_0 find v(vbe0) at=79u
let dvbe_p1_s0 = -1
meas tran dvbe_p1_s0 find dv at=99u
let vb_1 = -1
meas tran vb_1 find v(vbe0) at=99u
let dvbe_p2_s0 = -1
meas tran dvbe_p2_s0 find dv at=119u
let vb_2 = -1
meas tran vb_2 find v(vbe0) at=119u
let dvbe_p3_s0 = -1
meas tran dvbe_p3_s0 find dv at=139u
let vb_3 = -1
meas tran vb_3 find v(vbe0) at=139u
let dvbe_p4_s0 = -1
meas tran dvbe_p4_s0 find dv at=159u
let vb_4 = -1
meas tran vb_4 find v(vbe0) at=159u
let dvbe_p5_s0 = -1
meas tran dvbe_p5_s0 find dv at=179u
let vb_5 = -1
meas tran vb_5 find v(vbe0) at=179u
let dvbe_p6_s0 = -1
meas tran dvbe_p6_s0 find dv at=199u
let vb_6 = -1
meas tran vb_6 find v(vbe0) at=199u
let dvbe_p7_s0 = -1
meas tran dvbe_p7_s0 find dv at=219u
let vb_7 = -1
meas tran vb_7 find v(vbe0) at=219u
let dvbe_p8_s0 = -1
meas tran dvbe_p8_s0 find dv at=239u
let vb_8 = -1
meas tran vb_8 find v(vbe0) at=239u
let dvbe_p0_s1 = -1
meas tran dvbe_p0_s1 find dv at=259u
let vb_9 = -1
meas tran vb_9 find v(vbe0) at=259u
let dvbe_p1_s1 = -1
meas tran dvbe_p1_s1 find dv at=279u
let vb_10 = -1
meas tran vb_10 find v(vbe0) at=279u
let dvbe_p2_s1 = -1
meas tran dvbe_p2_s1 find dv at=299u
let vb_11 = -1
meas tran vb_11 find v(vbe0) at=299u
let dvbe_p3_s1 = -1
meas tran dvbe_p3_s1 find dv at=319u
let vb_12 = -1
meas tran vb_12 find v(vbe0) at=319u
let dvbe_p4_s1 = -1
meas tran dvbe_p4_s1 find dv at=339u
let vb_13 = -1
meas tran vb_13 find v(vbe0) at=339u
let dvbe_p5_s1 = -1
meas tran dvbe_p5_s1 find dv at=359u
let vb_14 = -1
meas tran vb_14 find v(vbe0) at=359u
let dvbe_p6_s1 = -1
meas tran dvbe_p6_s1 find dv at=379u
let vb_15 = -1
meas tran vb_15 find v(vbe0) at=379u
let dvbe_p7_s1 = -1
meas tran dvbe_p7_s1 find dv at=399u
let vb_16 = -1
meas tran vb_16 find v(vbe0) at=399u
let dvbe_p8_s1 = -1
meas tran dvbe_p8_s1 find dv at=419u
let vb_17 = -1
meas tran vb_17 find v(vbe0) at=419u
let icore = -1
meas tran icore avg ic from=60u to=420u
let vdsu = -1
meas tran vdsu find vds1 at=79u
let ok = 1
if icore < 0
  let ok = 0
end
if vdsu < 0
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
  echo core_failed = 1
  quit 1
end
.endc
