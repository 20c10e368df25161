* Trim search of the pump benches. Included after the bench's sources (VDD, VUP, VDN, VC and
* IBIAS), it leaves IBIAS at the code whose mean of UP alone and DN alone at VCTRL = 0.6 V is
* nearest 10 uA, and that code in the variable trim_code. IBIAS stands in for the reference's
* trim DAC, 2.5 uA x (B + code) / (B + 7.5) with B = 26. VC is put back to its own level.
* A target more than half a code beyond code 0 or code 15 is out of range: trim_ok is then 0
* and the bench prints every figure as failed.
.control
let supply = @vdd[dc]
let held = @vc[dc]
let base = 26
let unit = 2.5e-6 / (base + 7.5)
let first = unit * (base - 1)
let last = unit * (base + 15.5)

* Each sweep starts one code early and drops that point. With DN off, the node between MN1
* and its cascode is held only by currents under ngspice's tolerance, so the first operating
* point of an analysis can leave it above VDD.
alter vc dc = 0.6
alter vup dc = $&supply
alter vdn dc = 0
dc ibias $&first $&last $&unit
* Largest gate currents of the sweep, in the form of print's readings
let gate_up = vecmax(abs(vup#branch))
let gate_dn = vecmax(abs(vdn#branch))
echo "i(vup) = $&gate_up"
echo "i(vdn) = $&gate_dn"
set upplot = $curplot
alter vup dc = 0
alter vdn dc = $&supply
dc ibias $&first $&last $&unit
let gate_up = vecmax(abs(vup#branch))
let gate_dn = vecmax(abs(vdn#branch))
echo "i(vup) = $&gate_up"
echo "i(vdn) = $&gate_dn"
let iu = {$upplot}.vc#branch[1,16]
let id = -vc#branch[1,16]
let miss = abs((iu + id) / 2 - 10e-6)
let best = 0
let code = 1
while code < 16
  if miss[code] < miss[best]
    let best = code
  end
  let code = code + 1
end
set trim_code = $&best
* Codes 7 and 8 straddle 2.5 uA, so their mean is the pump's current at its nominal input.
let nominal = (iu[7] + id[7] + iu[8] + id[8]) / 4
set nominal_current = $&nominal
* Only an end code can miss by more than half a step, and only when the target lies beyond it.
* The step is that code's own, since the legs' mismatch makes the steps differ by a tenth of a step.
let mean = (iu + id) / 2
set trim_ok = 1
let missed = miss[best]
let step = 1
if best = 0
  let step = mean[1] - mean[0]
end
if best = 15
  let step = mean[15] - mean[14]
end
if missed > abs(step) / 2
  set trim_ok = 0
  echo "trim search: code $&best misses 10 uA by $&missed A, more than half a code"
end
* Every step must lie within half a mean step of the mean, so a code read on a stalled or parked
* core fails the search instead of passing as the nearest one. The legs' mismatch moves a step by
* about a tenth.
let mean_step = (mean[15] - mean[0]) / 15
let code = 0
while code < 15
  let rise = (mean[code + 1] - mean[code]) / mean_step
  if rise < 0.5 | rise > 1.5
    set trim_ok = 0
    echo "trim search: the step from code $&code is $&rise of the mean step"
  end
  let code = code + 1
end
let chosen_up = iu[best]
let chosen_dn = id[best]
set trim_up = $&chosen_up
set trim_dn = $&chosen_dn
let chosen = unit * (base + best)
alter ibias dc = $&chosen
set trim_current = $&chosen
alter vdn dc = 0
alter vc dc = $&held
.endc
