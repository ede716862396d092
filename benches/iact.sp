* iact: active supply current, both supply pins together, with the logic running as transistors.
* The whole macro on transistors; pd released at 5 us; the mean is taken over the first two CONVERT
* cycles (from 4 DECIDE cycles after busy rises), review R11.
* Prints i_active_ua (total), i_vdda_ua, i_vddd_ua; exits 1 on a failed measure.
.include benches/lib/macro.inc
vpd pd 0 pwl(0 0 1u {vddd} 5u {vddd} 5.005u 0)
.control
set fail = 0
tran 0.1u 190u uic
let half = 0.5
let tb = -1
let busyn = v(busy)/v(vddd)
meas tran tb when busyn=half rise=1
if tb < 0
  set fail = 1
end
if $fail = 0
  let ta = tb + 100u
  let tz = tb + 150u
  let ia = -i(vdda)
  let id = -i(vddd)
  meas tran ma avg ia from=$&ta to=$&tz
  meas tran md avg id from=$&ta to=$&tz
  let i_vdda_ua = ma*1e6
  let i_vddd_ua = md*1e6
  let i_active_ua = (ma + md)*1e6
  print i_active_ua i_vdda_ua i_vddd_ua
else
  echo "iact_failed = 1"
  quit 1
end
.endc
.end
