ripple: VCTRL ripple of fll_pump with UP and DN pulses of 200 ps every 1 us, over four periods
XDUT vdd vss up dn vctrl trim0 trim1 trim2 trim3 fll_pump
.include ../trim_codes.inc
.include ../ripple.inc
.param ripple_periods=4 ripple_lock=0
.end
