acquisition: PARK error, IBIAS-line disturbance and charge per period of the charge pump with one side on for 900 ns of each 1 us
* While the loop pulls in from a frequency offset, one side can be on for most of a period and
* the other stays parked, so the buffer carries a whole side's current. Each side runs four
* periods in turn with VCTRL held, and the last is read.
* The IBIAS line's move is given in percent of the mirror current by the line's own slope,
* taken from two operating points with IBIAS 1 % apart. It is read outside the 20 ns after each
* edge. On an extracted netlist each edge kicks the line by a few mV for about 1 ns while the
* held current stays put, so that kick is printed on its own (ibias_spike_mv).
* The held side's swing is read from 20 ns after its edge to 50 ns before its end, where the edges'
* own spikes have passed, against its DC current.
* FQ and CQ integrate the current of VC at 1 V a pC. At 1 V a fC the integrator would reach
* 36 kV in four periods and lose 0.4 % of the charge through rshunt.
.param vctrl=0.6
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 dc 0 pulse(0 {vdd} 50n 50p 50p 899.95n 1u)
VDN dn 0 dc 0 pulse(0 {vdd} 1 50p 50p 899.95n 1u)
VC hold 0 {vctrl}
RHOLD hold vctrl 1m
IBIAS vdd ibias 2.5u
FQ 0 charge vc 1
CQ charge 0 1p
RQ charge 0 1e18
XDUT vdd vss up dn vctrl ibias charge_pump
.option rshunt=1e12
.ic v(vctrl)={vctrl} v(charge)=0

.include trim_search.inc

.control
echo "gate-only sources: vup vdn"
setplot const
let supply = @vdd[dc]
let iup = 0
let idn = 0
let line = 0
let slope = 0
let park_peak = 0
let park_edge = 0
let line_peak = 0
let spike_peak = 0
let charge_error = 0
let park_dc = 0
let held_swing = 0
let pulse = @vup[pulse]
let off = @vdn[pulse]

* DC CURRENTS, PARK ERRORS AND THE LINE'S SLOPE
alter vup dc = $&supply
op
print i(vup) i(vdn)
let const.iup = i(vc)
let const.park_dc = abs(v(xdut.park) - v(vctrl))
alter vup dc = 0
alter vdn dc = $&supply
op
print i(vup) i(vdn)
let const.idn = -i(vc)
let error = abs(v(xdut.park) - v(vctrl))
if error > const.park_dc
  let const.park_dc = error
end
alter vdn dc = 0
op
print i(vup) i(vdn)
let error = abs(v(xdut.park) - v(vctrl))
if error > const.park_dc
  let const.park_dc = error
end
let const.line = v(ibias)
let raised = $trim_current * 1.01
alter ibias dc = $&raised
op
print i(vup) i(vdn)
let const.slope = v(ibias) - const.line
alter ibias dc = $trim_current

* EACH SIDE HELD IN TURN
foreach side 1 2
  if $side = 1
    alter @vup[pulse] = const.pulse
    alter @vdn[pulse] = const.off
  else
    alter @vup[pulse] = const.off
    alter @vdn[pulse] = const.pulse
  end
  tran 5p 4u 0 2n
  print i(vup)[0] i(vdn)[0]
  let error = abs(v(xdut.park) - v(vctrl))
  meas tran peak max error from=3u to=4u
  meas tran before_on find error at=3.049u
  meas tran before_off find error at=3.949u
  meas tran spike_high max v(ibias) from=3u to=4u
  meas tran spike_low min v(ibias) from=3u to=4u
  meas tran line_high max v(ibias) from=3.07u to=3.949u
  meas tran line_low min v(ibias) from=3.07u to=3.949u
  meas tran parked_high max v(ibias) from=3.97u to=4u
  meas tran parked_low min v(ibias) from=3.97u to=4u
  meas tran held_high max i(vc) from=3.07u to=3.9u
  meas tran held_low min i(vc) from=3.07u to=3.9u
  meas tran charge_start find v(charge) at=3u
  meas tran charge_stop find v(charge) at=4u
  let moved = abs(line_high - const.line)
  if abs(line_low - const.line) > moved
    let moved = abs(line_low - const.line)
  end
  if abs(parked_high - const.line) > moved
    let moved = abs(parked_high - const.line)
  end
  if abs(parked_low - const.line) > moved
    let moved = abs(parked_low - const.line)
  end
  let spike = abs(spike_high - const.line)
  if abs(spike_low - const.line) > spike
    let spike = abs(spike_low - const.line)
  end
  if $side = 1
    let held = const.iup
    let charge = (charge_stop - charge_start) * 1e3
  else
    let held = const.idn
    let charge = (charge_start - charge_stop) * 1e3
  end
  let ideal = held * 900e-9 * 1e15
  let swing = (held_high - held_low) / held * 100
  let deviation = abs(charge / ideal - 1) * 100
  let edge = before_on
  if before_off > before_on
    let edge = before_off
  end
  if peak > const.park_peak
    let const.park_peak = peak
  end
  if edge > const.park_edge
    let const.park_edge = edge
  end
  if moved > const.line_peak
    let const.line_peak = moved
  end
  if spike > const.spike_peak
    let const.spike_peak = spike
  end
  if deviation > const.charge_error
    let const.charge_error = deviation
  end
  if swing > const.held_swing
    let const.held_swing = swing
  end
  echo "side $side (1 UP, 2 DN) held: charge $&charge fC against $&ideal fC, PARK error $&peak V at most, $&before_on V and $&before_off V before the edges"
end

let park_peak_mv = const.park_peak * 1e3
let park_edge_mv = const.park_edge * 1e3
let ibias_line_mv = const.line_peak * 1e3
let ibias_spike_mv = const.spike_peak * 1e3
let ibias_disturbance_pct = const.line_peak / const.slope
let charge_error_pct = const.charge_error
let park_dc_mv = const.park_dc * 1e3
let held_swing_pct = const.held_swing
if $trim_ok
  echo "trim_code = $trim_code"
  echo "park_dc_mv = $&park_dc_mv"
  echo "held_swing_pct = $&held_swing_pct"
  echo "park_peak_mv = $&park_peak_mv"
  echo "park_edge_mv = $&park_edge_mv"
  echo "ibias_line_mv = $&ibias_line_mv"
  echo "ibias_spike_mv = $&ibias_spike_mv"
  echo "ibias_disturbance_pct = $&ibias_disturbance_pct"
  echo "charge_error_pct = $&charge_error_pct"
else
  echo "trim_code = failed"
  echo "park_peak_mv = failed"
  echo "park_edge_mv = failed"
  echo "ibias_line_mv = failed"
  echo "ibias_spike_mv = failed"
  echo "ibias_disturbance_pct = failed"
  echo "charge_error_pct = failed"
  echo "park_dc_mv = failed"
  echo "held_swing_pct = failed"
end
.endc
.end
