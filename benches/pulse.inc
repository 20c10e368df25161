* Periods of 200 ns with VCTRL held, every pulse ending 52 ns into its period as a common reset
* would end it. Periods 0 to 5 alternate case A (UP 250 ps, DN 200 ps) and case B (UP 200 ps,
* DN 250 ps). Periods 6 to 13 hold one pulse of one side alone, UP then DN, at 200 ps, 100 ps,
* 500 ps and 2 ns. Periods 4 and 5 are read, and they must agree with periods 2 and 3 within 0.05 fC.
* The bench runs pulse_periods periods; with 8 it ends after the 200 ps pulses.
* FQ and CQ integrate the current of VC at 1 V a fC, as in the charge bench.
.param vctrl=0.6 pulse_periods=14
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 dc 0 pwl(0 0
+ 51725p 0  51775p {vdd}  51975p {vdd}  52025p 0
+ 251775p 0  251825p {vdd}  251975p {vdd}  252025p 0
+ 451725p 0  451775p {vdd}  451975p {vdd}  452025p 0
+ 651775p 0  651825p {vdd}  651975p {vdd}  652025p 0
+ 851725p 0  851775p {vdd}  851975p {vdd}  852025p 0
+ 1051775p 0  1051825p {vdd}  1051975p {vdd}  1052025p 0
+ 1251775p 0  1251825p {vdd}  1251975p {vdd}  1252025p 0
+ 1651875p 0  1651925p {vdd}  1651975p {vdd}  1652025p 0
+ 2051475p 0  2051525p {vdd}  2051975p {vdd}  2052025p 0
+ 2449975p 0  2450025p {vdd}  2451975p {vdd}  2452025p 0)
VDN dn 0 dc 0 pwl(0 0
+ 51775p 0  51825p {vdd}  51975p {vdd}  52025p 0
+ 251725p 0  251775p {vdd}  251975p {vdd}  252025p 0
+ 451775p 0  451825p {vdd}  451975p {vdd}  452025p 0
+ 651725p 0  651775p {vdd}  651975p {vdd}  652025p 0
+ 851775p 0  851825p {vdd}  851975p {vdd}  852025p 0
+ 1051725p 0  1051775p {vdd}  1051975p {vdd}  1052025p 0
+ 1451775p 0  1451825p {vdd}  1451975p {vdd}  1452025p 0
+ 1851875p 0  1851925p {vdd}  1851975p {vdd}  1852025p 0
+ 2251475p 0  2251525p {vdd}  2251975p {vdd}  2252025p 0
+ 2649975p 0  2650025p {vdd}  2651975p {vdd}  2652025p 0)
VC hold 0 {vctrl}
RHOLD hold vctrl 1m
FQ 0 charge vc 1
CQ charge 0 1f
RQ charge 0 1e18
VPERIODS periods 0 {pulse_periods}
.option rshunt=1e12
.ic v(vctrl)={vctrl} v(charge)=0


.control
echo "gate-only sources: vup vdn"
setplot const
let iup = 0
let idn = 0
let supply = @vdd[dc]
let periods = @vperiods[dc]
let stop = periods * 200e-9

* DC CURRENTS AT THE CHOSEN CODE
* The trim search has them at 0.6 V.
let held = @vc[dc]
let const.iup = $trim_up
let const.idn = $trim_dn
if abs(held - 0.6) > 1e-6
  alter vup dc = $&supply
  alter vdn dc = 0
  op
  print i(vup) i(vdn)
  let const.iup = i(vc)
  alter vup dc = 0
  alter vdn dc = $&supply
  op
  print i(vup) i(vdn)
  let const.idn = -i(vc)
  alter vdn dc = 0
end

* The charge integrator needs tolerances of a femtocoulomb. They are set for the transient alone:
* over the whole deck they stopped the trim search's sweep on the extracted fll_pump at slow_hot.
option abstol=1e-14 chgtol=1e-17
tran 5p $&const.stop 0 2n
print i(vup)[0] i(vdn)[0]
let edges = vector(periods + 1) * 200e-9
let q = vector(14)
let index = 0
while index < periods
  let start = edges[index]
  let stop = edges[index + 1]
  meas tran charge_start find v(charge) at=$&start
  meas tran charge_stop find v(charge) at=$&stop
  let q[index] = charge_stop - charge_start
  let index = index + 1
end

let current = (const.iup + const.idn) / 2
let gain_pct = (q[4] - q[5]) / (current * 100e-12 * 1e15) * 100
let equal_width_fc = (q[4] + q[5]) / 2
let settled_a = abs(q[4] - q[2]) lt 0.05
let settled_b = abs(q[5] - q[3]) lt 0.05
let settled = settled_a * settled_b
let q_a_fc = q[4]
let q_b_fc = q[5]
let q_up_200_fc = q[6]
let q_dn_200_fc = -q[7]
let q_up_100_fc = q[8]
let q_dn_100_fc = -q[9]
let q_up_500_fc = q[10]
let q_dn_500_fc = -q[11]
let q_up_2000_fc = q[12]
let q_dn_2000_fc = -q[13]
let pump_current_ua = current * 1e6
let ok = settled
if $trim_ok = 0
  let ok = 0
  echo "trim out of range"
end
if ok = 0
  echo "the two cases differ from the periods before them by more than 0.05 fC, or the trim failed"
  echo "trim_code = failed"
  echo "gain_pct = failed"
  echo "equal_width_fc = failed"
else
  echo "trim_code = $trim_code"
  echo "pump_current_ua = $&pump_current_ua"
  echo "gain_pct = $&gain_pct"
  echo "equal_width_fc = $&equal_width_fc"
  echo "q_a_fc = $&q_a_fc"
  echo "q_b_fc = $&q_b_fc"
  echo "q_up_200_fc = $&q_up_200_fc"
  echo "q_dn_200_fc = $&q_dn_200_fc"
  if periods > 13
    echo "q_up_100_fc = $&q_up_100_fc"
    echo "q_dn_100_fc = $&q_dn_100_fc"
    echo "q_up_500_fc = $&q_up_500_fc"
    echo "q_dn_500_fc = $&q_dn_500_fc"
    echo "q_up_2000_fc = $&q_up_2000_fc"
    echo "q_dn_2000_fc = $&q_dn_2000_fc"
  end
end
.endc
