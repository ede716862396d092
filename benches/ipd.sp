* ipd: power-down current, both supply pins together, from a transient with pd high and the clock running.
* The whole macro on transistors; every node from zero (uic); the mean is taken over 60-100 us, after the
* nodes have settled (the controller's core rail is off behind its header, the analog is cut at the top).
* Prints i_pd_ua (total), i_pd_vdda_ua, i_pd_vddd_ua; exits 1 on a failed measure.
.include benches/lib/macro.inc
vpd pd 0 pwl(0 0 1u {vddd})
.control
set fail = 0
tran 0.1u 100u uic
let ia = -i(vdda)
let id = -i(vddd)
let ma = -1e9
let md = -1e9
meas tran ma avg ia from=60u to=100u
meas tran md avg id from=60u to=100u
if ma < -1e6
  set fail = 1
end
if md < -1e6
  set fail = 1
end
if $fail = 0
  let i_pd_vdda_ua = ma*1e6
  let i_pd_vddd_ua = md*1e6
  let i_pd_ua = (ma + md)*1e6
  print i_pd_ua i_pd_vdda_ua i_pd_vddd_ua
else
  echo "ipd_failed = 1"
  quit 1
end
.endc
.end
