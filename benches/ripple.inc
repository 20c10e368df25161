* The bench runs ripple_periods reference periods and reads the last two. With ripple_lock = 0 it
* stops there, before the search for the pulse width in lock.
.param vctrl=0.6 ripple_periods=10 ripple_lock=1

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 dc 0 pulse(0 {vdd} 0.5u 50p 50p 150p 1u)
VDN dn 0 dc 0 pulse(0 {vdd} 0.5u 50p 50p 150p 1u)
VC hold 0 {vctrl}
RHOLD hold vctrl 1m
VPERIODS periods 0 {ripple_periods}
VLOCK lock 0 {ripple_lock}
* Every node has 1 Tohm to ground. On one extraction of the pump with resistance, the supply
* bench's operating point at slow_cold reached a state drawing 45 uA, and the ripple bench's failed.
.option rshunt=1e12
.ic v(vctrl)={vctrl}


.control
echo "gate-only sources: vup vdn"
* RHOLD ties VCTRL to VC for the trim search and lets it go for the transient, where the loop
* filter alone holds it. The operating point before the transient still starts it at VC.
setplot const
let supply = @vdd[dc]
let ripple_mv = 0
let spread = 1
let drift = 0
let first = 150e-12
let second = 350e-12
let balanced = 0
let second_width = 0
let wide_drift = 0
let periods = @vperiods[dc]
let lock = @vlock[dc]
let stop = periods * 1e-6
let last = stop - 1e-6
let before = stop - 2e-6
let lock_ready = 0
alter rhold = 1e15
tran 5p $&const.stop 0 20n
print i(vup)[0] i(vdn)[0]
meas tran pp_last pp v(vctrl) from=$&const.last to=$&const.stop
meas tran pp_before pp v(vctrl) from=$&const.before to=$&const.last
meas tran start_last find v(vctrl) at=$&const.last
meas tran end_last find v(vctrl) at=$&const.stop
let const.ripple_mv = pp_last * 1e3
let larger = pp_last
if pp_before > pp_last
  let larger = pp_before
end
let const.spread = abs(pp_last - pp_before) / larger
let const.drift = end_last - start_last

* IN LOCK
* Equal pulses leave a net charge each period when the two sides pass different charges. The
* loop would settle with the weaker side's pulse wider, so that side is widened until VCTRL
* no longer drifts (two secant steps from 200 ps and 400 ps), and the ripple is read again.
if lock > 0
  if const.drift < 0
    alter @vup[pulse] = [ 0 $&const.supply 0.5u 50p 50p $&const.second 1u ]
  else
    alter @vdn[pulse] = [ 0 $&const.supply 0.5u 50p 50p $&const.second 1u ]
  end
  tran 5p $&const.stop 0 20n
  print i(vup)[0] i(vdn)[0]
  meas tran wide_start find v(vctrl) at=$&const.last
  meas tran wide_end find v(vctrl) at=$&const.stop
  let const.wide_drift = wide_end - wide_start
  let const.balanced = const.first + (const.second - const.first) * const.drift / (const.drift - const.wide_drift)
  if const.drift < 0
    alter @vup[pulse] = [ 0 $&const.supply 0.5u 50p 50p $&const.balanced 1u ]
  else
    alter @vdn[pulse] = [ 0 $&const.supply 0.5u 50p 50p $&const.balanced 1u ]
  end
  tran 5p $&const.stop 0 20n
  print i(vup)[0] i(vdn)[0]
  meas tran near_start find v(vctrl) at=$&const.last
  meas tran near_end find v(vctrl) at=$&const.stop
  let near_drift = near_end - near_start

* A second secant step, from the wide run and the first estimate
  let const.second_width = const.balanced
  let const.balanced = const.second + (const.second_width - const.second) * const.wide_drift / (const.wide_drift - near_drift)
  if const.drift < 0
    alter @vup[pulse] = [ 0 $&const.supply 0.5u 50p 50p $&const.balanced 1u ]
  else
    alter @vdn[pulse] = [ 0 $&const.supply 0.5u 50p 50p $&const.balanced 1u ]
  end
  tran 5p $&const.stop 0 20n
  print i(vup)[0] i(vdn)[0]
  meas tran lock_pp pp v(vctrl) from=$&const.last to=$&const.stop
  meas tran lock_start find v(vctrl) at=$&const.last
  meas tran lock_end find v(vctrl) at=$&const.stop
  let ripple_lock_mv = lock_pp * 1e3
  let lock_width_ps = (const.balanced + 50e-12) * 1e12
  let lock_drift_uv = (lock_end - lock_start) * 1e6
  let const.lock_ready = 1
end

if $trim_ok = 0
  echo "trim_code = failed"
  echo "ripple_mv = failed"
  if const.lock_ready > 0
    echo "ripple_lock_mv = failed"
    echo "lock_width_ps = failed"
    echo "lock_drift_uv = failed"
  end
else
  echo "trim_code = $trim_code"
  if const.spread < 0.1
    echo "ripple_mv = $&const.ripple_mv"
  else
    echo "ripple_mv = failed"
    echo "the last two periods differ by $&const.spread of the larger"
  end
  if const.lock_ready > 0
    echo "ripple_lock_mv = $&ripple_lock_mv"
    echo "lock_width_ps = $&lock_width_ps"
    echo "lock_drift_uv = $&lock_drift_uv"
  end
end
.endc
