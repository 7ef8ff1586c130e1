kind = "bandpass"
q = 5.0
