operating: headroom, PARK error and gm/I of the matched devices of the steered charge pump
* Reads device quantities by their schematic names, so it runs on the schematic only. DN's stack
* is read at VCTRL 0.4 V and UP's at 0.8 V, the ends of the range where each has least room.
.param vctrl=0.6

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 0
VDN dn 0 0
VC vctrl 0 {vctrl}
IBIAS vdd ibias 2.5u
XDUT vdd vss up dn vctrl ibias charge_pump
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
let v_ncas = v(xdut.ncas)
let v_pcas = v(xdut.pcas)
let park_mv = (v(xdut.park) - v(vctrl)) * 1e3
* The buffer's quiescent current is what its PMOS devices on VDD carry.
let buffer_ua = abs(@n.xdut.xmba.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmbb.nsg13_lv_pmos[ids])
let buffer_ua = buffer_ua + abs(@n.xdut.xmbxa.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmbxb.nsg13_lv_pmos[ids])
let buffer_ua = buffer_ua + abs(@n.xdut.xmbpo.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmbpd1.nsg13_lv_pmos[ids])
let buffer_ua = (buffer_ua + abs(@n.xdut.xmbsn.nsg13_lv_pmos[ids])) * 1e6
echo "leak_na = $&leak_na"
echo "buffer_ua = $&buffer_ua"
echo "v_ibias = $&v_ibias"
echo "v_pbias = $&v_pbias"
echo "v_ncas = $&v_ncas"
echo "v_pcas = $&v_pcas"
echo "park_mv = $&park_mv"

* DN ON AT THE BOTTOM OF THE RANGE
alter vc dc = 0.4
alter vdn dc = $&supply
op
print i(vup) i(vdn)
let mn1_vds = v(xdut.dn1)
let mn1_vdsat = @n.xdut.xmn1.nsg13_lv_nmos[vdss]
let mnc1_vds = v(xdut.dnc) - v(xdut.dn1)
let mnc1_vdsat = @n.xdut.xmnc1.nsg13_lv_nmos[vdss]
let steer_n_mv = (v(xdut.dnc) - v(vctrl)) * 1e3
let park_dn_on_mv = (v(xdut.park) - v(vctrl)) * 1e3
let gm_i_mn1 = @n.xdut.xmn1.nsg13_lv_nmos[gm] / @n.xdut.xmn1.nsg13_lv_nmos[ids]
let gm_i_mn2 = @n.xdut.xmn2.nsg13_lv_nmos[gm] / @n.xdut.xmn2.nsg13_lv_nmos[ids]
let mn0_vds = v(xdut.dn0)
let mnc0_vds = v(ibias) - v(xdut.dn0)
let mnc0_vdsat = @n.xdut.xmnc0.nsg13_lv_nmos[vdss]
echo "mn1_vds = $&mn1_vds"
echo "mn1_vdsat = $&mn1_vdsat"
echo "mnc1_vds = $&mnc1_vds"
echo "mnc1_vdsat = $&mnc1_vdsat"
echo "steer_n_mv = $&steer_n_mv"
echo "park_dn_on_mv = $&park_dn_on_mv"
echo "gm_i_mn1 = $&gm_i_mn1"
echo "gm_i_mn2 = $&gm_i_mn2"
echo "mn0_vds = $&mn0_vds"
echo "mnc0_vds = $&mnc0_vds"
echo "mnc0_vdsat = $&mnc0_vdsat"

* UP ON AT THE TOP OF THE RANGE
alter vc dc = 0.8
alter vdn dc = 0
alter vup dc = $&supply
op
print i(vup) i(vdn)
let mp1_vsd = v(vdd) - v(xdut.up1)
let mp1_vdsat = @n.xdut.xmp1.nsg13_lv_pmos[vdss]
let mpc1_vsd = v(xdut.up1) - v(xdut.upc)
let mpc1_vdsat = @n.xdut.xmpc1.nsg13_lv_pmos[vdss]
let steer_p_mv = (v(xdut.upc) - v(vctrl)) * 1e3
let park_up_on_mv = (v(xdut.park) - v(vctrl)) * 1e3
let gm_i_mp0 = @n.xdut.xmp0.nsg13_lv_pmos[gm] / @n.xdut.xmp0.nsg13_lv_pmos[ids]
let gm_i_mp1 = @n.xdut.xmp1.nsg13_lv_pmos[gm] / @n.xdut.xmp1.nsg13_lv_pmos[ids]
echo "mp1_vsd = $&mp1_vsd"
echo "mp1_vdsat = $&mp1_vdsat"
echo "mpc1_vsd = $&mpc1_vsd"
echo "mpc1_vdsat = $&mpc1_vdsat"
echo "steer_p_mv = $&steer_p_mv"
echo "park_up_on_mv = $&park_up_on_mv"
echo "gm_i_mp0 = $&gm_i_mp0"
echo "gm_i_mp1 = $&gm_i_mp1"
echo "trim_code = $trim_code"
.endc
.end
