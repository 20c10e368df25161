updn: charge pump UP and DN currents after the trim search
* The bench's IBIAS source stands in for the reference's trim DAC.
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump
.include trim_search.inc
.include updn.inc
.end
