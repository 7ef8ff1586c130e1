# The unit transconductor of the biquad's first cut as committed at 9d6ce36, with the landed
# cell's 3 um common-mode pair, for the unit probe. Its tails are 0.7 um fingers at L 1.
cell = "gm_ota"

[pair]
w = 9.68
l = 0.5
fingers = 2

[degeneration]
l = 4.73

[tail]
w = 0.7
l = 1.0
nf = 3

[load]
w = 2.52
l = 2.0
nf = 2

[control]
w = 0.68
l = 0.5
nf = 1

[cmfb]
w = 3.0
l = 3.0
nf = 1

[bias]
nominal = 2.355e-06
ff_tuned = 1.56e-06
ss_tuned = 4.38e-06
lowest = 1.487e-06
highest = 5.062e-06
swing = 0.0905
