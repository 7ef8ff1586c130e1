# The landed gm_ota with 28 pair fingers a side, more than the schematic names; loading must fail.
cell = "gm_ota"

[pair]
w = 2.92
l = 0.5
fingers = 28

[degeneration]
l = 2.73

[tail]
w = 11.76
l = 1.0
nf = 3

[load]
w = 5.19
l = 2.0
nf = 2

[control]
w = 1.41
l = 0.5
nf = 1

[cmfb]
w = 3.0
l = 3.0
nf = 1
