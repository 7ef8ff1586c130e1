cell = "gm_ota"

[bias]
nominal = 1.226e-06
ff_tuned = 8.054e-07
lowest = 7.334e-07
highest = 2.375e-06
swing = 0.09035
