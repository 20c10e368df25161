* Trim search of the fll_pump benches, which drive VDD, VUP, VDN and VC. It sets TRIM0 to TRIM3 to
* the code whose mean of UP alone and DN alone at VCTRL = 0.6 V is
* nearest 10 uA, and leaves that code in the variable trim_code, and the UP and DN currents at it
* in trim_up and trim_dn. A target more than half a code beyond code 0 or code 15 is out of range:
* trim_ok is then 0 and the bench prints every figure as failed. VC is put back to its own level.

* CODE
* VCODE is the code as a voltage. Between two codes every trim input moves in a straight line from
* one level to the other, so a sweep of VCODE in half codes follows the operating point from code
* to code. With the bits switched at once, Newton failed at most codes of the extracted fll_pump,
* and the points that gmin stepping then found were off by up to 6 %. Each input follows VDD, so a
* code holds through a supply ramp.
VCODE code 0 0
.func trim_floor(x) {floor(min(max(x, 0), 14.999))}
.func trim_bit(n, w) {floor(n / w) - 2 * floor(n / (2 * w))}
.func trim_level(x, w) {trim_bit(trim_floor(x), w) + (min(max(x, 0), 15) - trim_floor(x)) * (trim_bit(trim_floor(x) + 1, w) - trim_bit(trim_floor(x), w))}
BT0 trim0 0 v = v(vdd) * trim_level(v(code), 1)
BT1 trim1 0 v = v(vdd) * trim_level(v(code), 2)
BT2 trim2 0 v = v(vdd) * trim_level(v(code), 4)
BT3 trim3 0 v = v(vdd) * trim_level(v(code), 8)
* KLU solves the extracted fll_pump several times faster than ngspice's default sparse solver. Its
* operating points never converged by Newton from the start, so ngspice goes to gmin stepping at
* once. gmin is 1e-15 S, as in the reference's own benches. A sweep point may take 200 Newton
* iterations from the point before: with the default 50 the sweep with DN on at slow_n_fast_p fell
* through gmin and source stepping at one code and stopped.
.option klu noopiter gmin=1e-15 itl2=200

.control
let supply = @vdd[dc]
let held = @vc[dc]

* Each sweep starts half a code early, at code 0 again, and drops that point. With DN off, the node
* between MN1 and its cascode is held only by currents under ngspice's tolerance, so the first
* operating point of an analysis can leave it above VDD.
alter vc dc = 0.6
alter vup dc = $&supply
alter vdn dc = 0
dc vcode -0.5 15 0.5
let gate_up = vecmax(abs(vup#branch))
let gate_dn = vecmax(abs(vdn#branch))
echo "i(vup) = $&gate_up"
echo "i(vdn) = $&gate_dn"
set upplot = $curplot
let up_points = length(vc#branch)
set up_points = $&up_points
alter vup dc = 0
alter vdn dc = $&supply
dc vcode -0.5 15 0.5
let gate_up = vecmax(abs(vup#branch))
let gate_dn = vecmax(abs(vdn#branch))
echo "i(vup) = $&gate_up"
echo "i(vdn) = $&gate_dn"
let iu = vector(16)
let id = vector(16)
set trim_ok = 1
if $up_points <> 32 | length(vc#branch) <> 32
  set trim_ok = 0
  echo "trim search: a sweep stopped short of its 32 points"
else
  let code = 0
  while code < 16
    let iu[code] = {$upplot}.vc#branch[1 + 2 * code]
    let id[code] = -vc#branch[1 + 2 * code]
    let code = code + 1
  end
end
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
let nominal = (iu[7] + id[7] + iu[8] + id[8]) / 4
set nominal_current = $&nominal
* Only an end code can miss by more than half a step, and only when the target lies beyond it.
* The step is that code's own, since the legs' mismatch makes the steps differ by a tenth of a step.
let mean = (iu + id) / 2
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
if mean_step = 0
  let mean_step = 1
end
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
let lowest_dn = id[0]
let highest_dn = id[15]
set trim_up = $&chosen_up
set trim_dn = $&chosen_dn
set trim_low = $&lowest_dn
set trim_high = $&highest_dn
alter vdn dc = 0
alter vcode dc = $&best
alter vc dc = $&held
.endc
