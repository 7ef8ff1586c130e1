cell = "gm_ota"

[pair]
l = 0.5
fingers = 2

[degeneration]
l = 3.48

[tail]
w = 2.6
l = 2.0
nf = 3

[load]
w = 5.19
l = 2.0
nf = 2

[control]
w = 1.41
l = 0.5

[cmfb]
w = 0.5
l = 1.0
