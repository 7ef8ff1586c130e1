cell = "gm_ota"
bias = 1.226e-06
