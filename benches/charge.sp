charge: charge per pulse that each side of the charge pump gives VCTRL, and its excess over the ideal
* The excess is the charge that VC takes in one period with one side pulsed, less that side's
* DC current times the pulse width at half height. The last run lets VCTRL float on the loop
* filter with UP pulsed, so its step times the filter's capacitance checks the first figure.
* Each run lasts nine periods and reads the last. A parked cascode node takes several pulses to
* reach its periodic level, so the first periods pass less charge; the run fails unless the
* last two periods agree within 0.05 fC and 0.5 %.
* FQ and CQ integrate the current of VC at 1 V a fC. A measure that integrates i(vc) itself
* is off by half a fC, because the current is all spikes between coarse time points.
.param vctrl=0.6
.param width=200p
* filter_step=0 leaves out the last run, for a run that needs only the two held charges.
.param filter_step=1
* VC sits straight across the loop filter, where the trapezoidal rule rings in i(vc). The
* tight tolerances keep the integrated charge to about 0.05 fC; at the defaults it was off by
* up to 1.4 fC.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 dc 0 pulse(0 {vdd} 0.5u 50p 50p {width - 50p} 1u)
VDN dn 0 dc 0 pulse(0 {vdd} 0.5u 50p 50p {width - 50p} 1u)
VC hold 0 {vctrl}
RHOLD hold vctrl 1m
IBIAS vdd ibias 2.5u
FQ 0 charge vc 1
CQ charge 0 1f
RQ charge 0 1e18
VSTEP stepflag 0 {filter_step}
XDUT vdd vss up dn vctrl ibias charge_pump
* Every node has 1 Tohm to ground. On one extraction of the pump with resistance, the supply
* bench's operating point at slow_cold reached a state drawing 45 uA, and the ripple bench's failed.
.option rshunt=1e12
.ic v(vctrl)={vctrl} v(charge)=0

.include trim_search.inc

.control
echo "gate-only sources: vup vdn"
setplot const
let supply = @vdd[dc]
let shape = @vup[pulse]
let width = shape[5] + (shape[3] + shape[4]) / 2
let iup = 0
let idn = 0
let qup = 0
let qdn = 0
let settled = 1
let stepped = 0
let up_step_uv = 0

* DC CURRENTS AT THE CHOSEN CODE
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

* UP ALONE, VCTRL HELD
alter @vdn[pulse] = [ 0 0 0.5u 50p 50p 150p 1u ]
tran 5p 9u 0 2n
print i(vup)[0] i(vdn)[0]
meas tran up_before find v(charge) at=7u
meas tran up_start find v(charge) at=8u
meas tran up_end find v(charge) at=9u
let const.qup = (up_end - up_start) * 1e-15
let const.settled = abs(up_end - 2 * up_start + up_before) < 0.05 + 0.005 * abs(up_end - up_start)

* DN ALONE, VCTRL HELD
alter @vup[pulse] = [ 0 0 0.5u 50p 50p 150p 1u ]
alter @vdn[pulse] = const.shape
tran 5p 9u 0 2n
print i(vup)[0] i(vdn)[0]
meas tran dn_before find v(charge) at=7u
meas tran dn_start find v(charge) at=8u
meas tran dn_end find v(charge) at=9u
let const.qdn = (dn_start - dn_end) * 1e-15
let const.settled = const.settled * (abs(dn_end - 2 * dn_start + dn_before) < 0.05 + 0.005 * abs(dn_end - dn_start))

* UP ALONE, VCTRL ON THE LOOP FILTER
let stepping = @vstep[dc]
if stepping > 0.5
  alter @vdn[pulse] = [ 0 0 0.5u 50p 50p 150p 1u ]
  alter @vup[pulse] = const.shape
  alter rhold = 1e15
  tran 5p 9u 0 2n
  print i(vup)[0] i(vdn)[0]
  meas tran before find v(vctrl) at=8u
  meas tran after find v(vctrl) at=9u
  let const.up_step_uv = (after - before) * 1e6
  let const.stepped = 1
end

let q_up_fc = const.qup * 1e15
let q_dn_fc = const.qdn * 1e15
let charge_up_fc = (const.qup - const.iup * const.width) * 1e15
let charge_dn_fc = (const.qdn - const.idn * const.width) * 1e15
let ok = const.settled
if $trim_ok = 0
  let ok = 0
  echo "trim out of range"
end
if ok = 0
  echo "the charge of the last two periods differs by more than 0.05 fC and 0.5 %, or the trim failed"
  echo "trim_code = failed"
  echo "q_up_fc = failed"
  echo "q_dn_fc = failed"
  echo "charge_up_fc = failed"
  echo "charge_dn_fc = failed"
  if const.stepped
    echo "up_step_uv = failed"
  end
else
  echo "trim_code = $trim_code"
  echo "q_up_fc = $&q_up_fc"
  echo "q_dn_fc = $&q_dn_fc"
  echo "charge_up_fc = $&charge_up_fc"
  echo "charge_dn_fc = $&charge_dn_fc"
  if const.stepped
    echo "up_step_uv = $&const.up_step_uv"
  end
end
.endc
.end
