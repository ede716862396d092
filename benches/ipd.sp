* ipd bench: power-down current of the whole macro
*=====================================================================
* ipd.sp  power-down current, both supply pins
*=====================================================================
* The run starts from the power-down operating point, not from zero: a zero start stalled at its
* first time point or ran past the bench's limit (doc/design-notes.md). The mean is taken with the
* clock running over eight clock periods (12.5 us) after 5 us.
.include benches/lib/macro.inc
vpd pd 0 {vddd}
.options klu method=trap reltol=1e-3
.control
set fail = 0
tran 0.1u 17.5u
let ia = -i(vdda)
let id = -i(vddd)
let ma = -1e9
let md = -1e9
meas tran ma avg ia from=5u to=17.5u
meas tran md avg id from=5u to=17.5u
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
