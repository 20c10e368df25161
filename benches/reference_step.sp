reference_step: IBIAS after a 20 nA step drawn out of VG, code 8
* The overshoot of IBIAS over its settled change stands in for the phase margin of the loop
* through the amplifier and the core. The run starts from the operating point, found from a guess
* near the running core at -40 C, and the step comes at 1 us.
VDD vdd 0 {vdd}
VSS vss 0 0
VOUT ibias 0 0.3
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 vdd 0
ISTEP xdut.vg 0 pwl(0 0 1u 0 1.01u 20n)
XDUT vdd vss ibias trim0 trim1 trim2 trim3 current_reference
.nodeset v(xdut.vg)=0.6 v(xdut.va)=0.74 v(xdut.vb)=0.745 v(xdut.vq2)=0.70 v(xdut.vx)=0.6 v(xdut.su)=0 v(xdut.sd)=0.9 v(xdut.sp)=0.5 v(xdut.tail)=0.3 v(xdut.vn)=0.4 v(xdut.sb)=0.93 v(xdut.s0)=0.93 v(xdut.s1)=0.93 v(xdut.s2)=0.93 v(xdut.s3)=0.93
* Every node has 1 Tohm to ground. Without it the kit's npn13G2 with self-heating leaves
* some operating points at -40 C unsolved.
* Gear integration, as in the start-up bench.
* gmin is 1e-15 S. At the default 1e-12 S the extracted reference at fast_n_slow_p and 60 C failed
* gmin and source stepping, and ngspice's transient operating point then stalled, since the
* antenna diodes on the TRIM inputs joined the cell.
.option reltol=1e-5 rshunt=1e12 method=gear gmin=1e-15

.control
echo "gate-only sources: vt0 vt1 vt2 vt3"
tran 5n 16u 0 5n
print i(vt0)[0] i(vt1)[0] i(vt2)[0] i(vt3)[0]
let current = i(vout) * 1e6
let before = current[0]
let settled = current[length(current) - 1]
let peak = vecmax(current)
let overshoot_pct = (peak - settled) / (settled - before) * 100
let step_vdd = v(vdd)[0]
echo "overshoot_pct = $&overshoot_pct"
echo "step_vdd = $&step_vdd"
.endc
.end
