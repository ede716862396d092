* ipd: power-down current, both supply pins together, from a transient with pd high and the clock running.
* The whole macro with its controller on transistors (benches/lib/macro.inc). The run starts from the
* power-down operating point (pd high: every flop reset asynchronously, the core rail cut by its header,
* the analog cut at the top), then 25 us of transient with the 640 kHz clock; the mean is taken over the
* last 20 us (12.8 clock periods). The plan's zero start (uic) stalled at the first time point or ran past
* the bench's 15 minutes (doc/design-notes.md).
* Options here: trapezoidal integration, reltol 1e-3 (the deck measures a mean current; the transistor
* logic is about 6,000 PSP devices).
* Prints i_pd_ua (total), i_pd_vdda_ua, i_pd_vddd_ua; exits 1 on a failed measure.
.include benches/lib/macro.inc
vpd pd 0 {vddd}
.options method=trap reltol=1e-3
.control
set fail = 0
tran 0.1u 25u
let ia = -i(vdda)
let id = -i(vddd)
let ma = -1e9
let md = -1e9
meas tran ma avg ia from=5u to=25u
meas tran md avg id from=5u to=25u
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
