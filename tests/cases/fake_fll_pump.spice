.subckt fll_pump VDD VSS UP DN VCTRL TRIM0 TRIM1 TRIM2 TRIM3
* An ideal pump on an ideal DAC of 2.5 uA x (26 + code) / 33.5. The leg weights w0 to w3, the gains
* and the base come from the deck's .param lines; a weight other than 1 gives that leg a mismatch.
BCODE code VSS V = base + (w0 * v(trim0, vss) + 2 * w1 * v(trim1, vss) + 4 * w2 * v(trim2, vss) + 8 * w3 * v(trim3, vss)) / v(vdd, vss)
RCODE code VSS 1meg
BUP VDD VCTRL I = v(up, vss) / v(vdd, vss) * gain_up * 2.5e-6 / 33.5 * v(code, vss)
BDN VCTRL VSS I = v(dn, vss) / v(vdd, vss) * gain_dn * 2.5e-6 / 33.5 * v(code, vss)
.ends fll_pump
