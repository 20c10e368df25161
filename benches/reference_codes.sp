reference_codes: IBIAS of current_reference at every trim code
* One supply ramp and 30 us for each code. A single run that steps the code would read the
* legs just turned off, whose source nodes drain into IBIAS for microseconds.
VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
VOUT ibias 0 0.3
VT0 trim0 0 pwl(0 0 10u 0)
VT1 trim1 0 pwl(0 0 10u 0)
VT2 trim2 0 pwl(0 0 10u 0)
VT3 trim3 0 pwl(0 0 10u 0)
XDUT vdd vss ibias trim0 trim1 trim2 trim3 current_reference
* Every node has 1 Tohm to ground. Without it the kit's npn13G2 with self-heating leaves
* some operating points at -40 C unsolved.
.option reltol=1e-4 rshunt=1e12

.control
let ramp = @vdd[pwl]
let supply = ramp[3]
let codes = vector(16)
let code_current = vector(16)
let code = 0
while code < 16
  let level = supply * (code - 2 * floor(code / 2))
  alter @vt0[pwl] = [ 0 0 10u $&level ]
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter @vt1[pwl] = [ 0 0 10u $&level ]
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter @vt2[pwl] = [ 0 0 10u $&level ]
  let level = supply * floor(code / 8)
  alter @vt3[pwl] = [ 0 0 10u $&level ]
  tran 50n 30u 0 100n
  let current = i(vout)
  let last = length(current) - 1
  let codes[code] = code
  let code_current[code] = current[last]
  let code = code + 1
  destroy all
end
setscale codes
wrdata codes.txt code_current
.endc
.end
