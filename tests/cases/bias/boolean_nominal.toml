cell = "gm_ota"

[bias]
nominal = true
ff_tuned = 8.054e-07
ss_tuned = 2.243e-06
lowest = 7.334e-07
highest = 2.375e-06
swing = 0.09035
