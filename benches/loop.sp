loop: phase and gain margin of the PARK buffer's loop inside the charge pump, broken at the gate of MB2
* Runs on the open netlist that blocks/pump_loop.py writes, where MB2's gate is the port FB and
* PARK is a port. LB closes the loop at DC and CB injects the test signal above a few Hz. Each
* UP/DN state that loads PARK differently is run at VCTRL 0.4, 0.6 and 0.8 V.
.param vctrl=0.6

VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 0
VDN dn 0 0
VC vctrl 0 {vctrl}
IBIAS vdd ibias 2.5u
LB park fb 1G
CB fb drive 1
VAC drive 0 dc 0 ac 1
XDUT vdd vss up dn vctrl ibias park fb charge_pump_open
.option rshunt=1e12

.include trim_search.inc

.control
echo "gate-only sources: vup vdn"
setplot const
let supply = @vdd[dc]
let phase_margin = 360
let gain_margin = 1000
foreach level 0.4 0.6 0.8
  alter vc dc = $level
  foreach state 00 10 01
    if $state = 10
      alter vup dc = $&supply
    else
      alter vup dc = 0
    end
    if $state = 01
      alter vdn dc = $&supply
    else
      alter vdn dc = 0
    end
    op
    print i(vup) i(vdn)
    ac dec 40 1k 10G
    let gain = -v(park) / v(fb)
    let magnitude = db(gain)
    let phase = cph(gain) * 180 / pi
    meas ac crossing when magnitude=0 fall=1
    meas ac crossing_phase find phase when magnitude=0 fall=1
    meas ac turn when phase=-180 fall=1
    meas ac turn_gain find magnitude at=$&turn
    let margin = 180 + crossing_phase
    let headroom = -turn_gain
    echo "loop: state $state vctrl $level crossing $&crossing Hz, phase margin $&margin deg, gain margin $&headroom dB"
    if margin < const.phase_margin
      let const.phase_margin = margin
    end
    if headroom < const.gain_margin
      let const.gain_margin = headroom
    end
  end
end
let phase_margin_deg = const.phase_margin
let gain_margin_db = const.gain_margin
if $trim_ok
  echo "trim_code = $trim_code"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "gain_margin_db = $&gain_margin_db"
else
  echo "trim_code = failed"
  echo "phase_margin_deg = failed"
  echo "gain_margin_db = failed"
end
.endc
.end
