supply: largest VDD current of the charge pump over the four UP/DN states and VCTRL 0.4 to 0.8 V after the trim search
* IBIAS is drawn from VDD, so the figure holds the pump's bias input as well.
.param vctrl=0.6

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 0
VDN dn 0 0
VC vctrl 0 {vctrl}
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump
* Every node has 1 Tohm to ground. On one extraction of the pump with resistance, the supply
* bench's operating point at slow_cold reached a state drawing 45 uA, and the ripple bench's failed.
.option rshunt=1e12

.include trim_search.inc

.control
echo "gate-only sources: vup vdn"
setplot const
let supply = @vdd[dc]
let largest = 0
* Each state at three levels of VCTRL; the pins lines feed the check of the PARK buffer.
foreach level 0.4 0.6 0.8
  alter vc dc = $level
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
    op
    print i(vup) i(vdn)
    let drawn = -i(vdd)
    let control = i(vc)
    echo "pins: state $state vctrl $level supply $&drawn control $&control"
    if drawn > const.largest
      let const.largest = drawn
    end
  end
end
let supply_ua = const.largest * 1e6
if $trim_ok
  echo "trim_code = $trim_code"
  echo "supply_ua = $&supply_ua"
else
  echo "trim_code = failed"
  echo "supply_ua = failed"
end
.endc
.end
