reference_startup: IBIAS of current_reference through a 10 us supply ramp, and its DC value
* The trim code comes in as the parameters bit0 to bit3, on inputs that ramp with the supply.
* The DC point is found first, from a guess near the running core at -40 C. With the guess
* at 27 C values, a few Monte Carlo samples at -40 C found no operating point.
.param bit0=0 bit1=0 bit2=0 bit3=1
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VSS vss 0 0
VOUT ibias 0 0.3
VT0 trim0 0 dc {vdd*bit0} pwl(0 0 10u {vdd*bit0})
VT1 trim1 0 dc {vdd*bit1} pwl(0 0 10u {vdd*bit1})
VT2 trim2 0 dc {vdd*bit2} pwl(0 0 10u {vdd*bit2})
VT3 trim3 0 dc {vdd*bit3} pwl(0 0 10u {vdd*bit3})
XDUT vdd vss ibias trim0 trim1 trim2 trim3 current_reference
.nodeset v(xdut.vg)=0.6 v(xdut.va)=0.74 v(xdut.vb)=0.745 v(xdut.vq2)=0.70 v(xdut.vx)=0.6 v(xdut.su)=0 v(xdut.sd)=0.9 v(xdut.sp)=0.5 v(xdut.tail)=0.3 v(xdut.vn)=0.4 v(xdut.sb)=0.93 v(xdut.s0)=0.93 v(xdut.s1)=0.93 v(xdut.s2)=0.93 v(xdut.s3)=0.93
* Every node has 1 Tohm to ground. Without it the kit's npn13G2 with self-heating leaves
* some operating points at -40 C unsolved.
* Gear integration: with the trapezoidal rule IBIAS alternated between two values at every step
* on the extracted netlist with wire resistance, some 5 % apart.
* gmin is 1e-15 S. At the default 1e-12 S the extracted reference at fast_n_slow_p and 60 C failed
* gmin and source stepping, and ngspice's transient operating point then stalled, since the
* antenna diodes on the TRIM inputs joined the cell.
.option reltol=1e-4 rshunt=1e12 method=gear gmin=1e-15

.control
echo "gate-only sources: vt0 vt1 vt2 vt3"
op
print i(vt0) i(vt1) i(vt2) i(vt3)
let dc_ua = i(vout) * 1e6
let dc_vdd = v(vdd)
let supply_ua = -i(vdd) * 1e6
echo "dc_ua = $&dc_ua"
echo "dc_vdd = $&dc_vdd"
echo "supply_ua = $&supply_ua"
tran 20n 40u 0 50n
print i(vt0)[0] i(vt1)[0] i(vt2)[0] i(vt3)[0]
let current = i(vout)
wrdata startup.txt current
.endc
.end
