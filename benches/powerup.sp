powerup: supply current and bias of the charge pump after VDD ramps up and IBIAS comes on 10 us later
* VDD ramps from 0 in the time ramp, and UP and DN follow it to the levels up and dn (0 or 1).
* IBIAS is off until 10 us after the ramp and then steps in 100 ns to the current that the trim
* search chose. The end of the run is compared with the operating point of the same sources,
* which is the supply bench's operating point for that UP/DN state. PARK is the steered pump's
* buffer output; the first design's park node was VPARK (run 2026-12-20-pump-powerup).
.param vctrl=0.6 ramp=1u up=0 dn=0

VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VSS vss 0 0
VUP up 0 dc 0 pwl(0 0 {ramp} {vdd * up})
VDN dn 0 dc 0 pwl(0 0 {ramp} {vdd * dn})
VC vctrl 0 {vctrl}
IBIAS vdd ibias dc 2.5u pwl(0 0 {ramp + 10u} 0 {ramp + 10.1u} 2.5u)
XDUT vdd vss up dn vctrl ibias charge_pump
* Every node has 1 Tohm to ground, as in the other pump benches. Gear integration: VC sits
* straight across the loop filter, and with the trapezoidal rule the supply current alternated
* by 0.34 uA between every two steps.
.option rshunt=1e12 method=gear

.include trim_search.inc

.control
echo "gate-only sources: vup vdn"
setplot const
let supply = @vdd[dc]
let chosen = @ibias[dc]
let bias_shape = @ibias[pwl]
let bias_shape[5] = chosen
alter @ibias[pwl] = const.bias_shape
let supply_shape = @vdd[pwl]
let up_shape = @vup[pwl]
let dn_shape = @vdn[pwl]
let stop = supply_shape[2] + 50e-6

* POWER-UP
tran 20n $&stop 0 50n
print i(vup)[0] i(vdn)[0]
let last = length(time) - 1
let earlier = last
while time[earlier] > const.stop - 5e-6
  let earlier = earlier - 1
end
let end_supply_ua = -i(vdd)[last] * 1e6
let drift_ua = (i(vdd)[earlier] - i(vdd)[last]) * 1e6
let end_ibias_v = v(ibias)[last]
let end_pbias_v = v(xdut.pbias)[last]
let end_ncas_v = v(xdut.ncas)[last]
let end_pcas_v = v(xdut.pcas)[last]
let end_park_v = v(xdut.park)[last]
if $trim_ok
  echo "end_supply_ua = $&end_supply_ua"
  echo "drift_ua = $&drift_ua"
  echo "end_ibias_v = $&end_ibias_v"
  echo "end_pbias_v = $&end_pbias_v"
  echo "end_ncas_v = $&end_ncas_v"
  echo "end_pcas_v = $&end_pcas_v"
  echo "end_park_v = $&end_park_v"
end

* OPERATING POINT OF THE SAME SOURCES
let up_level = const.up_shape[3]
let dn_level = const.dn_shape[3]
alter vup dc = $&up_level
alter vdn dc = $&dn_level
op
print i(vup) i(vdn)
let op_supply_ua = -i(vdd) * 1e6
let op_ibias_v = v(ibias)
let op_pbias_v = v(xdut.pbias)
let op_ncas_v = v(xdut.ncas)
let op_pcas_v = v(xdut.pcas)
let op_park_v = v(xdut.park)
if $trim_ok
  echo "trim_code = $trim_code"
  echo "op_supply_ua = $&op_supply_ua"
  echo "op_ibias_v = $&op_ibias_v"
  echo "op_pbias_v = $&op_pbias_v"
  echo "op_ncas_v = $&op_ncas_v"
  echo "op_pcas_v = $&op_pcas_v"
  echo "op_park_v = $&op_park_v"
else
  echo "trim_code = failed"
end
.endc
.end
