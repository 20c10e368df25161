reference_codes: IBIAS of current_reference at every trim code
* One operating point for each code, from a guess near the running core at -40 C. A point whose
* supply did not reach its value failed to converge; the table is then not written.
VDD vdd 0 {vdd}
VSS vss 0 0
VOUT ibias 0 0.3
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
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
let supply = @vdd[dc]
let failed = 0
let codes = vector(16)
let code_current = vector(16)
let code = 0
while code < 16
  let level = supply * (code - 2 * floor(code / 2))
  alter vt0 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vt1 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vt2 dc = $&level
  let level = supply * floor(code / 8)
  alter vt3 dc = $&level
  op
  print i(vt0) i(vt1) i(vt2) i(vt3)
  if abs(v(vdd) - supply) > 1e-3
    let failed = failed + 1
  end
  let codes[code] = code
  let code_current[code] = i(vout)
  let code = code + 1
  destroy all
end
if failed > 0
  echo "error: $&failed operating points did not converge"
else
  setscale codes
  wrdata codes.txt code_current
end
.endc
.end
