pulse: net charge of the charge pump for UP and DN pulses 50 ps apart around 200 ps, and one pulse of each side alone
* The bench's IBIAS source stands in for the reference's trim DAC.
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump
.include trim_search.inc
.include pulse.inc
.end
