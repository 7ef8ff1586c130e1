# A design point whose overhead, 0.25, is not one the cell can be built with; recorded_choice must refuse it.
block = "biquad"
arrangement = "gain stage"

[choice]
degeneration = 1.7
gm_over_id = 16.0
c_float = 3e-12
node_b = 0.8
overhead = 0.25

[units]
gm_in = 4
gm_q = 2
gm_1 = 11
gm_fb = 10
