operating: bias voltages, park levels and gm/I of the matched devices of the charge pump
* Reads device quantities by their schematic names, so it runs on the schematic only.
.param vctrl=0.6

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 0
VDN dn 0 0
VC vctrl 0 {vctrl}
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump
* Every node has 1 Tohm to ground. On one extraction of the pump with resistance, the supply
* bench's operating point at slow_cold reached a state drawing 45 uA, and the ripple bench's failed.
.option rshunt=1e12

.include trim_search.inc

.control
echo "gate-only sources: vup vdn"
setplot const
let supply = @vdd[dc]

* BOTH SIDES PARKED
op
print i(vup) i(vdn)
let leak_na = i(vc) * 1e9
let v_ibias = v(ibias)
let v_pbias = v(xdut.pbias)
let v_park = v(xdut.vpark)
let v_ncas = v(xdut.ncas)
let v_pcas = v(xdut.pcas)
let nmos_park_v = v(xdut.vpark) - v(ibias)
let pmos_park_v = v(xdut.pbias) - v(xdut.vpark)
echo "leak_na = $&leak_na"
echo "v_ibias = $&v_ibias"
echo "v_pbias = $&v_pbias"
echo "v_park = $&v_park"
echo "v_ncas = $&v_ncas"
echo "v_pcas = $&v_pcas"
echo "nmos_park_v = $&nmos_park_v"
echo "pmos_park_v = $&pmos_park_v"

* BOTH SIDES ON
alter vup dc = $&supply
alter vdn dc = $&supply
op
print i(vup) i(vdn)
let mn0_vds = v(xdut.dn0) - v(xdut.sn0)
let mnc0_vds = v(ibias) - v(xdut.dn0)
let mnc0_vdsat = @n.xdut.xmnc0.nsg13_lv_nmos[vdss]
let mn1_vds = v(xdut.dn1) - v(xdut.sn1)
let mn1_vdsat = @n.xdut.xmn1.nsg13_lv_nmos[vdss]
let gm_i_mn1 = @n.xdut.xmn1.nsg13_lv_nmos[gm] / @n.xdut.xmn1.nsg13_lv_nmos[ids]
let gm_i_mn2 = @n.xdut.xmn2.nsg13_lv_nmos[gm] / @n.xdut.xmn2.nsg13_lv_nmos[ids]
let gm_i_mp0 = @n.xdut.xmp0.nsg13_lv_pmos[gm] / @n.xdut.xmp0.nsg13_lv_pmos[ids]
let gm_i_mp1 = @n.xdut.xmp1.nsg13_lv_pmos[gm] / @n.xdut.xmp1.nsg13_lv_pmos[ids]
let mp1_vsd = v(xdut.sp1) - v(xdut.up1)
let mp1_vdsat = @n.xdut.xmp1.nsg13_lv_pmos[vdss]
let switch_n_mv = v(xdut.sn1) * 1e3
let switch_p_mv = (v(vdd) - v(xdut.sp1)) * 1e3
echo "mn0_vds = $&mn0_vds"
echo "mnc0_vds = $&mnc0_vds"
echo "mnc0_vdsat = $&mnc0_vdsat"
echo "mn1_vds = $&mn1_vds"
echo "mn1_vdsat = $&mn1_vdsat"
echo "gm_i_mn1 = $&gm_i_mn1"
echo "gm_i_mn2 = $&gm_i_mn2"
echo "gm_i_mp0 = $&gm_i_mp0"
echo "gm_i_mp1 = $&gm_i_mp1"
echo "mp1_vsd = $&mp1_vsd"
echo "mp1_vdsat = $&mp1_vdsat"
echo "switch_n_mv = $&switch_n_mv"
echo "switch_p_mv = $&switch_p_mv"
echo "trim_code = $trim_code"
.endc
.end
