supply: largest VDD current of fll_pump over the four UP/DN states and VCTRL 0.4 to 0.8 V after the trim search
XDUT vdd vss up dn vctrl trim0 trim1 trim2 trim3 fll_pump
.include ../trim_codes.inc
.include ../supply.inc
.end
