supply: largest VDD current of the charge pump over the four UP/DN states and VCTRL 0.4 to 0.8 V after the trim search
* The bench's IBIAS source stands in for the reference's trim DAC.
* IBIAS is drawn from VDD, so the figure holds the pump's bias input as well.
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump
.include trim_search.inc
.include supply.inc
.end
