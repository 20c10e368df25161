* With vctrl left at 0 the bench sweeps VCTRL from 0.4 to 0.8 V and gives mismatch_signed_pct at
* 0.6 V. Given a level, as a Monte Carlo row does, it reads that level alone.
.param vctrl=0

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
let held = @vc[dc]

if held > 0
  set point_up = $trim_up
  set point_dn = $trim_dn
  if abs(held - 0.6) > 1e-6
    alter vup dc = $&supply
    alter vdn dc = 0
    op
    print i(vup) i(vdn)
    let value = i(vc)
    set point_up = $&value
    alter vup dc = 0
    alter vdn dc = $&supply
    op
    print i(vup) i(vdn)
    let value = -i(vc)
    set point_dn = $&value
  end
  let iu_point = $point_up
  let id_point = $point_dn
  let mismatch_signed_pct = (iu_point - id_point) / ((iu_point + id_point) / 2) * 100
  if $trim_ok
    echo "trim_code = $trim_code"
    echo "mismatch_signed_pct = $&mismatch_signed_pct"
  else
    echo "trim_code = failed"
    echo "mismatch_signed_pct = failed"
  end
else

* SWEEP AT THE CHOSEN CODE
* The first point of each sweep is dropped, as in the search.
alter vup dc = $&supply
alter vdn dc = 0
dc vc 0.39 0.8 0.01
* Largest gate currents of the sweep, in the form of print's readings
let gate_up = vecmax(abs(vup#branch))
let gate_dn = vecmax(abs(vdn#branch))
echo "i(vup) = $&gate_up"
echo "i(vdn) = $&gate_dn"
set upplot = $curplot
alter vup dc = 0
alter vdn dc = $&supply
dc vc 0.39 0.8 0.01
let gate_up = vecmax(abs(vup#branch))
let gate_dn = vecmax(abs(vdn#branch))
echo "i(vup) = $&gate_up"
echo "i(vdn) = $&gate_dn"
let iu = {$upplot}.vc#branch[1,41]
let id = -vc#branch[1,41]
* One line a point for the datasheet's plot; signoff reads only "name = number" lines.
let point = 0
while point < 41
  let level = 0.4 + point * 0.01
  let up_level = iu[point]
  let dn_level = id[point]
  echo "curve: vctrl $&level up $&up_level dn $&dn_level"
  let point = point + 1
end
let mismatch = abs(iu - id) / ((iu + id) / 2) * 100
let mismatch_pct = vecmax(mismatch)
let point = 20
let up_ua = iu[point] * 1e6
let dn_ua = id[point] * 1e6
let pump_current_ua = (up_ua + dn_ua) / 2
let point = 20
let mismatch_signed_pct = (iu[point] - id[point]) / ((iu[point] + id[point]) / 2) * 100
let gain_error_pct = ($nominal_current / 10e-6 - 1) * 100

if $trim_ok
  echo "trim_code = $trim_code"
  echo "pump_current_ua = $&pump_current_ua"
  echo "up_ua = $&up_ua"
  echo "dn_ua = $&dn_ua"
  echo "mismatch_pct = $&mismatch_pct"
  echo "mismatch_signed_pct = $&mismatch_signed_pct"
  echo "gain_error_pct = $&gain_error_pct"
else
  echo "trim_code = failed"
  echo "pump_current_ua = failed"
  echo "up_ua = failed"
  echo "dn_ua = failed"
  echo "mismatch_pct = failed"
  echo "mismatch_signed_pct = failed"
  echo "gain_error_pct = failed"
end
end
.endc
