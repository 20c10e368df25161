ripple: VCTRL ripple of the charge pump with UP and DN pulses of 200 ps every 1 us, and in lock
* The bench's IBIAS source stands in for the reference's trim DAC.
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump
.include trim_search.inc
.include ripple.inc
.end
