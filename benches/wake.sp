* wake: power-down released from a zero state; time to the start of the first conversion (busy rises),
* and how far the front end and both OTAs' common modes are from settled at that instant (review R4).
* The whole macro on transistors (controller too), every node from zero (uic), pd high, released at 5 us.
* "Settled" values are read one DECIDE later, at the first CONVERT cycle, which has the same DEM state
* (pointer 0, swap 0) and the same slot: slot 0, where no sampling switch touches the core and both
* integrators are held in reset (rst_int), 0.7 us after the cycle edge.
* Prints t_wake_us, dvbe_err_uv, vbe0_err_mv, cm1_err_mv, cm2_err_mv; exits 1 on a failed measure.
.include benches/lib/macro.inc
vpd pd 0 pwl(0 0 1u {vddd} 5u {vddd} 5.005u 0)
.control
set fail = 0
tran 0.1u 160u uic
let half = 0.5
let tb = -1
let busyn = v(busy)/v(vddd)
meas tran tb when busyn=half rise=1
if tb < 0
  echo "wake: busy never rose"
  set fail = 1
end
if $fail = 0
  let t1 = tb + 0.7u
  let t2 = tb + 100.7u
  if t2 > 159u
    echo "wake: too late to read the settled values"
    set fail = 1
  end
end
if $fail = 0
  let dv = v(xdut.xana.vbe0) - v(xdut.xana.vbe1)
  let cm1 = (v(xdut.xana.xmod.aoutp) + v(xdut.xana.xmod.aoutn))/2
  let cm2 = (v(xdut.xana.xmod.boutp) + v(xdut.xana.xmod.boutn))/2
  meas tran dv1 find dv at=$&t1
  meas tran dv2 find dv at=$&t2
  meas tran vb1 find v(xdut.xana.vbe0) at=$&t1
  meas tran vb2 find v(xdut.xana.vbe0) at=$&t2
  meas tran c11 find cm1 at=$&t1
  meas tran c12 find cm1 at=$&t2
  meas tran c21 find cm2 at=$&t1
  meas tran c22 find cm2 at=$&t2
  let t_wake_us = (tb - 5u)*1e6
  let dvbe_err_uv = abs(dv1 - dv2)*1e6
  let vbe0_err_mv = abs(vb1 - vb2)*1e3
  let cm1_err_mv = abs(c11 - c12)*1e3
  let cm2_err_mv = abs(c21 - c22)*1e3
  let dvbe_final_mv = dv2*1e3
  print t_wake_us dvbe_err_uv vbe0_err_mv cm1_err_mv cm2_err_mv dvbe_final_mv
end
if $fail = 1
  echo "wake_failed = 1"
  quit 1
end
.endc
.end
