pulse: net charge of fll_pump for UP and DN pulses 50 ps apart around 200 ps, and one 200 ps pulse of each side alone
XDUT vdd vss up dn vctrl trim0 trim1 trim2 trim3 fll_pump
.include ../trim_codes.inc
.include ../pulse.inc
.param pulse_periods=8
.end
