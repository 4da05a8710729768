kind = "models"
kit = "sky130"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[bench]]
name = "core"
deck = "benches/core.sp"

[[bench]]
name = "vreg"
deck = "benches/vreg.sp"

[[spec]]
name = "ring_top_band"
figure = "core.fmax_mhz"
min = 600
unit = "MHz"
about = "top band at the fast end of the control window"

[[spec]]
name = "ring_top_band_mid"
figure = "core.fmax_mid_mhz"
min = 613
unit = "MHz"
about = "top band at mid-window"

[[spec]]
name = "vreg"
figure = "vreg.vreg_mv"
unit = "mV"
about = "VREG at 3 mA"
stretch = true
