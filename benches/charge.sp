charge: charge per pulse that each side of the charge pump gives VCTRL, and its excess over the ideal
* The excess is the charge that VC takes in one period with one side pulsed, less that side's
* DC current times the pulse width at half height. The last run lets VCTRL float on the loop
* filter with UP pulsed, so its step times the filter's capacitance checks the first figure.
* FQ and CQ integrate the current of VC at 1 V a fC. A measure that integrates i(vc) itself
* is off by half a fC, because the current is all spikes between coarse time points.
.param vctrl=0.6
.param width=200p
* VC sits straight across the loop filter, where the trapezoidal rule rings in i(vc).
.option method=gear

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
XDUT vdd vss up dn vctrl ibias charge_pump
.ic v(vctrl)={vctrl} v(charge)=0

.include trim_search.inc

.control
setplot const
let supply = @vdd[dc]
let shape = @vup[pulse]
let width = shape[5] + (shape[3] + shape[4]) / 2
let iup = 0
let idn = 0
let qup = 0
let qdn = 0

* DC CURRENTS AT THE CHOSEN CODE
alter vup dc = $&supply
alter vdn dc = 0
op
let const.iup = i(vc)
alter vup dc = 0
alter vdn dc = $&supply
op
let const.idn = -i(vc)
alter vdn dc = 0

* UP ALONE, VCTRL HELD
alter @vdn[pulse] = [ 0 0 0.5u 50p 50p 150p 1u ]
tran 5p 3u 0 20n
meas tran up_start find v(charge) at=2u
meas tran up_end find v(charge) at=3u
let const.qup = (up_end - up_start) * 1e-15

* DN ALONE, VCTRL HELD
alter @vup[pulse] = [ 0 0 0.5u 50p 50p 150p 1u ]
alter @vdn[pulse] = const.shape
tran 5p 3u 0 20n
meas tran dn_start find v(charge) at=2u
meas tran dn_end find v(charge) at=3u
let const.qdn = (dn_start - dn_end) * 1e-15

* UP ALONE, VCTRL ON THE LOOP FILTER
alter @vdn[pulse] = [ 0 0 0.5u 50p 50p 150p 1u ]
alter @vup[pulse] = const.shape
alter rhold = 1e15
tran 5p 3u 0 20n
meas tran before find v(vctrl) at=2u
meas tran after find v(vctrl) at=3u

let q_up_fc = const.qup * 1e15
let q_dn_fc = const.qdn * 1e15
let charge_up_fc = (const.qup - const.iup * const.width) * 1e15
let charge_dn_fc = (const.qdn - const.idn * const.width) * 1e15
let up_step_uv = (after - before) * 1e6
if $trim_ok
  echo "trim_code = $trim_code"
  echo "q_up_fc = $&q_up_fc"
  echo "q_dn_fc = $&q_dn_fc"
  echo "charge_up_fc = $&charge_up_fc"
  echo "charge_dn_fc = $&charge_dn_fc"
  echo "up_step_uv = $&up_step_uv"
else
  echo "trim_code = failed"
  echo "q_up_fc = failed"
  echo "q_dn_fc = failed"
  echo "charge_up_fc = failed"
  echo "charge_dn_fc = failed"
  echo "up_step_uv = failed"
end
.endc
.end
