trim: code search of the pump benches on an ideal pump
.param vctrl=0.6
.param gain_up=4
.param gain_dn=4

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 0
VDN dn 0 0
VC vctrl 0 {vctrl}
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump

.include ../../benches/trim_search.inc

.control
setplot const
let supply = @vdd[dc]
let iup = 0
let idn = 0

* CURRENTS AT THE CHOSEN CODE
alter vup dc = $&supply
op
let const.iup = i(vc)
alter vup dc = 0
alter vdn dc = $&supply
op
let const.idn = -i(vc)
setplot const
let pump_current_ua = (iup + idn) / 2 * 1e6

echo "trim_ok = $trim_ok"
if $trim_ok
  echo "trim_code = $trim_code"
  echo "pump_current_ua = $&pump_current_ua"
else
  echo "trim_code = failed"
  echo "pump_current_ua = failed"
end
.endc
.end
