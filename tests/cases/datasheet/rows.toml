# Rows for the datasheet tests: one predicted row per corner, one min-only, one fixed.

[[spec]]
name = "ota_gm_tt"
figure = "ota_gm.gm_us"
min = 76.37
max = 103.3
unit = "uS"
corners = ["tt"]
reason = "tt's own prediction"

[[spec]]
name = "ota_gm_ss"
figure = "ota_gm.gm_us"
min = 62.15
max = 84.08
unit = "uS"
corners = ["ss"]
reason = "ss's own prediction"

[[spec]]
name = "ota_gm_ff"
figure = "ota_gm.gm_us"
min = 88.62
max = 119.9
unit = "uS"
corners = ["ff"]
reason = "ff's own prediction"

[[spec]]
name = "ota_linear_p150_tt"
figure = "ota_gm.gm_p150"
min = 0.26
corners = ["tt"]
reason = "tt's own prediction"

[[spec]]
name = "ota_linear_p150_ss"
figure = "ota_gm.gm_p150"
min = 0.3906
corners = ["ss"]
reason = "ss's own prediction"

[[spec]]
name = "ota_linear_p150_ff"
figure = "ota_gm.gm_p150"
min = 0.1738
corners = ["ff"]
reason = "ff's own prediction"

[[spec]]
name = "ota_cm_settle"
figure = "ota_cm.cm_settle_ns"
max = 100
unit = "ns"
