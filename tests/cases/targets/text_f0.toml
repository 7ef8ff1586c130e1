kind = "bandpass"
f0_hz = "ten megahertz"
