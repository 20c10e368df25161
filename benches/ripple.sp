ripple: VCTRL ripple of the charge pump with UP and DN pulses of 200 ps every 1 us
.param vctrl=0.6

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 dc 0 pulse(0 {vdd} 0.5u 50p 50p 150p 1u)
VDN dn 0 dc 0 pulse(0 {vdd} 0.5u 50p 50p 150p 1u)
VC hold 0 {vctrl}
RHOLD hold vctrl 1m
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump
.ic v(vctrl)={vctrl}

.include trim_search.inc

.control
* RHOLD ties VCTRL to VC for the trim search and lets it go for the transient, where the loop
* filter alone holds it. The operating point before the transient still starts it at VC.
alter rhold = 1e15
tran 5p 10u 0 20n
meas tran pp_last pp v(vctrl) from=9u to=10u
meas tran pp_before pp v(vctrl) from=8u to=9u
let ripple_mv = pp_last * 1e3
let larger = pp_last
if pp_before > pp_last
  let larger = pp_before
end
let spread = abs(pp_last - pp_before) / larger
if $trim_ok = 0
  echo "trim_code = failed"
  echo "ripple_mv = failed"
else
  echo "trim_code = $trim_code"
  if spread < 0.1
    echo "ripple_mv = $&ripple_mv"
  else
    echo "ripple_mv = failed"
    echo "the last two periods differ by $&spread of the larger"
  end
end
.endc
.end
