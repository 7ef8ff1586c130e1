kind = "bandpass"
f0_hz = -10e6
