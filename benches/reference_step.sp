reference_step: IBIAS after a 20 nA step drawn out of VG at 30 us, code 8
* The overshoot of IBIAS over its settled change stands in for the phase margin of the loop
* through the amplifier and the core.
VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
VOUT ibias 0 0.3
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 vdd 0
ISTEP xdut.vg 0 pwl(0 0 30u 0 30.01u 20n)
XDUT vdd vss ibias trim0 trim1 trim2 trim3 current_reference
.option reltol=1e-5 rshunt=1e12

.control
tran 2n 45u 29u 2n
let current = i(vout) * 1e6
let before = current[0]
let settled = current[length(current) - 1]
let peak = vecmax(current)
let overshoot_pct = (peak - settled) / (settled - before) * 100
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
