# The bundled target with a negative area.
kind = "bandpass"
kit = "sky130"
f0_hz = 10e6
q = 5.0
q_tolerance = 0.2  # fraction of q, so Q 4 to 6

# Supply and area
vdd = 1.8
supply_current_ua = 400
area_um2 = -1

# Noise and distortion at f0
noise_nv = 60  # input-referred density, nV/rtHz
thd_pct = 1.0
thd_input_mvppd = 100  # differential input of the THD test

corners = ["tt", "ss", "ff"]
