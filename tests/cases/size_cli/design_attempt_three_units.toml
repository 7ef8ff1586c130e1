# The small design point with its attempt short of a unit count.
block = "biquad"
arrangement = "gain stage"

[choice]
degeneration = 1.7
gm_over_id = 16.0
c_float = 3e-12
node_b = 0.8
overhead = 0.5

[units]
gm_in = 4
gm_q = 2
gm_1 = 11
gm_fb = 10

[attempt]
arrangement = "pair bias"
degeneration = 1.3
gm_over_id = 21.0
c_float = 3.4e-12
node_b = 0.9
overhead = 0.4166666666666667
units = [2, 1, 5]
worst_row = "noise at ss"
worst_value = 59.98
worst_margin = 0.0204
misses = []
