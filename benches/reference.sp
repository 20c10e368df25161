reference: untrimmed IBIAS of current_reference at code 8 over supply and temperature
* IBIAS runs into a source at 0.3 V, the pump's input level. Each point is an operating point
* found from a guess near the running core at -40 C, with every node under 0.95 V; a guess above
* the supply stopped Newton on NaN at 0.95 V. A point whose supply did not reach its value failed
* to converge, and the tables are then not written, so the measure fails.
VDD vdd 0 {vdd}
VSS vss 0 0
VOUT ibias 0 0.3
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 vdd 0
XDUT vdd vss ibias trim0 trim1 trim2 trim3 current_reference
.nodeset v(xdut.vg)=0.6 v(xdut.va)=0.74 v(xdut.vb)=0.745 v(xdut.vq2)=0.70 v(xdut.vx)=0.6 v(xdut.su)=0 v(xdut.sd)=0.9 v(xdut.sp)=0.5 v(xdut.tail)=0.3 v(xdut.vn)=0.4 v(xdut.sb)=0.93 v(xdut.s0)=0.93 v(xdut.s1)=0.93 v(xdut.s2)=0.93 v(xdut.s3)=0.93
* Every node has 1 Tohm to ground. Without it the kit's npn13G2 with self-heating leaves
* some operating points at -40 C unsolved.
* gmin is 1e-15 S. At the default 1e-12 S the extracted reference at fast_n_slow_p and 60 C failed
* gmin and source stepping, and ngspice's transient operating point then stalled, since the
* antenna diodes on the TRIM inputs joined the cell.
.option reltol=1e-5 rshunt=1e12 gmin=1e-15

.control
echo "gate-only sources: vt0 vt1 vt2 vt3"
let corner_vdd = @vdd[dc]
let failed = 0

* SUPPLY
let supplies = vector(5)
let line = vector(5)
let k = 0
foreach supply 0.95 1.045 1.14 1.23 1.32
  alter vdd dc = $supply
  op
  print i(vt0) i(vt1) i(vt2) i(vt3)
  if abs(v(vdd) - $supply) > 1e-3
    let failed = failed + 1
  end
  let supplies[k] = $supply
  let line[k] = i(vout)
  let k = k + 1
  destroy all
end
alter vdd dc = $&corner_vdd

* TEMPERATURE
* Last, since the loop leaves the circuit at 85 C.
let temps = vector(6)
let tempco = vector(6)
let k = 0
foreach celsius -40 -15 10 35 60 85
  option temp=$celsius
  op
  print i(vt0) i(vt1) i(vt2) i(vt3)
  if abs(v(vdd) - corner_vdd) > 1e-3
    let failed = failed + 1
  end
  let temps[k] = $celsius
  let tempco[k] = i(vout)
  let k = k + 1
  destroy all
end

if failed > 0
  echo "error: $&failed operating points did not converge"
else
  setscale supplies
  wrdata line.txt line
  setscale temps
  wrdata tempco.txt tempco
end
.endc
.end
