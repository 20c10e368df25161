updn: fll_pump UP and DN currents after the trim search through TRIM0 to TRIM3
XDUT vdd vss up dn vctrl trim0 trim1 trim2 trim3 fll_pump
.include ../trim_codes.inc
.include ../updn.inc
.end
