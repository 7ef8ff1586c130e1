# The bundled target with every number the smallest positive float.
kind = "bandpass"
kit = "sky130"
f0_hz = 5e-324
q = 5e-324
q_tolerance = 5e-324

# Supply and area
vdd = 5e-324
supply_current_ua = 5e-324
area_um2 = 5e-324

# Noise and distortion at f0
noise_nv = 5e-324
thd_pct = 5e-324
thd_input_mvppd = 5e-324

corners = ["tt", "ss", "ff"]
