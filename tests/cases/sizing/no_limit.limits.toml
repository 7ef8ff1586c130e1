# A noise row that names its figure but gives no limit.

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1.0
unit = "%"

[[spec]]
name = "noise"
figure = "noise.vin_nv"
unit = "nV/rtHz"
