startup: fll_pump DN current through a 10 us supply ramp, after the trim search, with VCTRL held at 0.6 V
* The code is found at the full supply first. The transient then ramps VDD, DN, VCTRL and the trim inputs
* together from 0 V, and the project's measure reads when the DN current holds within 1 % of its
* end value. That value must lie within 1 % of the DC current at the code and within the range
* that codes 0 to 15 span, so a parked or dead reference never passes.
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VSS vss 0 0
VUP up 0 0
VDN dn 0 dc 0 pwl(0 0 10u {vdd})
* VCTRL follows the supply up to 0.6 V, so that no drain of the unpowered pump is forward biased.
VC vctrl 0 dc 0.6 pwl(0 0 10u 0.6)
XDUT vdd vss up dn vctrl trim0 trim1 trim2 trim3 fll_pump
* Gear integration, as in the reference's own start-up bench: with the trapezoidal rule IBIAS
* alternated between two values at every step on the extracted reference.
.option reltol=1e-4 rshunt=1e12 method=gear
.include ../trim_codes.inc

.control
echo "gate-only sources: vup vdn"
tran 20n 40u 0 50n
let current = -i(vc)
wrdata startup.txt current
if $trim_ok
  echo "trim_code = $trim_code"
  let dc_ua = $trim_dn * 1e6
  let low_ua = $trim_low * 1e6
  let high_ua = $trim_high * 1e6
  echo "dc_ua = $&dc_ua"
  echo "low_ua = $&low_ua"
  echo "high_ua = $&high_ua"
else
  echo "trim_code = failed"
end
.endc
.end
