kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "typical"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.26
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_n_fast_p"
process = "sf"
vdd = 1.14
temp = -40

[[corner]]
name = "fast_n_slow_p"
process = "fs"
vdd = 1.14
temp = -40

[[spec]]
name = "updn_mismatch"
figure = "updn.mismatch_pct"
max = 3.0
unit = "%"

[[spec]]
name = "pump_current"
figure = "updn.pump_current_ua"
min = 9.8
max = 10.2
unit = "uA"

[[spec]]
name = "mismatch_3sigma"
figure = "updn.mismatch_signed_pct"
max = 4.0
unit = "%"
samples = 2
statistic = "3sigma"
corners = ["typical"]
at = {vctrl = [0.4, 0.8]}

[[spec]]
name = "reference_startup_mc"
figure = "startup.settle_us"
max = 20.0
unit = "us"
samples = 2
corners = ["slow_cold"]

[[spec]]
name = "ripple"
figure = "ripple.ripple_mv"
max = 2.0
unit = "mV"
