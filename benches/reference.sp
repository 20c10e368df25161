reference: untrimmed IBIAS of current_reference at code 8 over supply and temperature
* IBIAS runs into a source at 0.3 V, the pump's input level. Each point is the end of a
* supply ramp, because an operating point of the core alone can land in its band of no current.
VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0
VOUT ibias 0 0.3
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 vdd 0
XDUT vdd vss ibias trim0 trim1 trim2 trim3 current_reference
* Every node has 1 Tohm to ground. Without it the kit's npn13G2 with self-heating leaves
* some operating points at -40 C unsolved.
.option reltol=1e-4 rshunt=1e12

.control
let ramp = @vdd[pwl]
let corner_vdd = ramp[3]

* SUPPLY
let supplies = vector(5)
let line = vector(5)
let k = 0
foreach supply 0.95 1.045 1.14 1.23 1.32
  alter @vdd[pwl] = [ 0 0 10u $supply ]
  tran 50n 30u 0 100n
  let current = i(vout)
  let last = length(current) - 1
  let supplies[k] = $supply
  let line[k] = current[last]
  let k = k + 1
  destroy all
end
setscale supplies
wrdata line.txt line

* TEMPERATURE
* Last, since the loop leaves the circuit at 85 C.
alter @vdd[pwl] = [ 0 0 10u $&corner_vdd ]
let temps = vector(6)
let tempco = vector(6)
let k = 0
foreach celsius -40 -15 10 35 60 85
  option temp=$celsius
  tran 50n 30u 0 100n
  let current = i(vout)
  let last = length(current) - 1
  let temps[k] = $celsius
  let tempco[k] = current[last]
  let k = k + 1
  destroy all
end
setscale temps
wrdata tempco.txt tempco
.endc
.end
