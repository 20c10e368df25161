.subckt charge_pump VDD VSS UP DN VCTRL IBIAS
VSENSE IBIAS VSS 0
* gain_up and gain_dn come from the deck's .param lines.
BUP VDD VCTRL I = v(up, vss) / v(vdd, vss) * gain_up * i(vsense)
BDN VCTRL VSS I = v(dn, vss) / v(vdd, vss) * gain_dn * i(vsense)
.ends charge_pump
