trim_codes: code search of the fll_pump benches on an ideal fll_pump
.param vctrl=0.6
.param gain_up=4 gain_dn=4 base=26 w0=1 w1=1 w2=1 w3=1

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 0
VDN dn 0 0
VC vctrl 0 {vctrl}
XDUT vdd vss up dn vctrl trim0 trim1 trim2 trim3 fll_pump

.include ../../benches/trim_codes.inc

.control
echo "gate-only sources: vup vdn"
setplot const
let pump_current_ua = ($trim_up + $trim_dn) / 2 * 1e6
echo "trim_ok = $trim_ok"
if $trim_ok
  op
  print i(vup) i(vdn)
  echo "trim_code = $trim_code"
  let code_at_inputs = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / v(vdd)
  echo "code_at_inputs = $&code_at_inputs"
  echo "pump_current_ua = $&const.pump_current_ua"
else
  echo "trim_code = failed"
  echo "pump_current_ua = failed"
end
.endc
.end
