* startup bench: bias start-up on the analog macro's own loads
*=====================================================================
* startup.sp  bias start-up on the analog macro's loads
*=====================================================================
.include spice/modulator.sp
.include spice/namib_sense.sp

*--- supply and power-down --------------------------------------------
* Every node starts at zero with the supply up and pd low. pd is then raised at 60 us and
* released again at 80 us, so the second start is from the power-down state (vbp at vdd).
* Edges of 1 us, and the settling time is counted from the edge's start. With faster edges, or
* with the sparse solver in place of KLU, the release at -40 C stopped now and then on "timestep
* too small" at a core BJT.
vdda  vdda  0 {vdd}
vhi   hi    0 {vdd}
vpd   pda   0 pwl(0 0 60u 0 61u {vdd} 80u {vdd} 81u 0)

*--- controls held as in WAKE -----------------------------------------
* Integrators in reset, DEM pointer 0, every phase and CMFB switch open.
xa vdda 0 pda
+ 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 0 hi
+ hi 0 0 0 0 0 0 0 0 0 hi hi hi hi hi hi hi hi
+ 0 hi 0 hi 0 hi 0 hi hi 0 bs namib_analog

*--- reference current ------------------------------------------------
* A unit PMOS on vbp with its drain held at vbp carries the vbp diode's current.
xlp   dlp  xa.vbp vdda vdda sg13_lv_pmos w=1u l=4u
elp   dlp  0      xa.vbp 0  1

.options klu method=gear reltol=1e-4
.control
save v(xa.xbias.z) v(xa.vcm) i(elp)
tran 0.02u 140u uic

*--- a failed meas keeps its old value: each starts at -1 -------------
let iu = i(elp)
let fin1 = -1
let fin2 = -1
let t1 = -1
let t2 = -1
let z1 = -1
let z2 = -1
meas tran fin1 find iu at=59u
meas tran fin2 find iu at=139u
meas tran z1 find v(xa.xbias.z) at=59u
meas tran z2 find v(xa.xbias.z) at=139u
*--- a bias that never starts is a failed figure, not a broken run ------
* The settling time is then given as the whole 59 us window from the zero state.
let ok = 1
if fin1 < 1n
  let ok = 0
end
if fin2 < 1n
  let ok = 0
end
if ok = 0
  let t_settle_us = 59
  let z_mv = z1*1000
  if z2 > z1
    let z_mv = z2*1000
  end
  print t_settle_us z_mv
  echo started = 0
  quit 0
end

*--- settled: last exit from +-1 % of the final current ---------------
let e1 = abs(iu - fin1)/fin1
let e2 = abs(iu - fin2)/fin2
meas tran t1 when e1=0.01 cross=last from=0 to=59u
meas tran t2 when e2=0.01 cross=last from=80u to=139u
meas tran vcm1 find v(xa.vcm) at=59u
meas tran vcm2 find v(xa.vcm) at=139u
meas tran vcmx1 max v(xa.vcm) from=0 to=59u
meas tran vcmx2 max v(xa.vcm) from=80u to=139u
if t1 < 0
  let ok = 0
end
if t2 < 0
  let ok = 0
end
if ok = 0
  echo startup_failed = 1
  quit 1
end

let t_settle_zero_us = t1*1e6
let t_settle_pd_us = (t2 - 80u)*1e6
let t_settle_us = t_settle_zero_us
if t_settle_pd_us > t_settle_us
  let t_settle_us = t_settle_pd_us
end
let z_mv = z1*1000
if z2 > z1
  let z_mv = z2*1000
end
let i_u_na = fin2*1e9
let vcm_v = vcm2
let vcm_over_mv = (vcmx1 - vcm1)*1000
if vcmx2 - vcm2 > vcmx1 - vcm1
  let vcm_over_mv = (vcmx2 - vcm2)*1000
end
print t_settle_us t_settle_zero_us t_settle_pd_us z_mv i_u_na vcm_v vcm_over_mv
echo started = 1
.endc
.end
