.param vctrl=0.6

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 0
VDN dn 0 0
VC vctrl 0 {vctrl}
* Every node has 1 Tohm to ground. On one extraction of the pump with resistance, the supply
* bench's operating point at slow_cold reached a state drawing 45 uA, and the ripple bench's failed.
.option rshunt=1e12


.control
echo "gate-only sources: vup vdn"
setplot const
let supply = @vdd[dc]
let largest = 0
let points_ok = 1
* Each state at three levels of VCTRL, swept in one analysis; the pins lines feed the check of the
* PARK buffer.
foreach state 00 10 01 11
  if $state = 10 | $state = 11
    alter vup dc = $&supply
  else
    alter vup dc = 0
  end
  if $state = 01 | $state = 11
    alter vdn dc = $&supply
  else
    alter vdn dc = 0
  end
  dc vc 0.4 0.8 0.2
  let gate_up = vecmax(abs(vup#branch))
  let gate_dn = vecmax(abs(vdn#branch))
  echo "i(vup) = $&gate_up"
  echo "i(vdn) = $&gate_dn"
  let drawn = -vdd#branch
  let control = vc#branch
  let point = 0
  foreach level 0.4 0.6 0.8
    let one_drawn = drawn[point]
    let one_control = control[point]
    echo "pins: state $state vctrl $level supply $&one_drawn control $&one_control"
    let point = point + 1
  end
  if length(drawn) <> 3
    let const.points_ok = 0
  end
  let most = vecmax(drawn)
  if most > const.largest
    let const.largest = most
  end
end
let supply_ua = const.largest * 1e6
if const.points_ok = 0
  echo "the VCTRL sweep has not 3 points"
  set trim_ok = 0
end
if $trim_ok
  echo "trim_code = $trim_code"
  echo "supply_ua = $&supply_ua"
else
  echo "trim_code = failed"
  echo "supply_ua = failed"
end
.endc
