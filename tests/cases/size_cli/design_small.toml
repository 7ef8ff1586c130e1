# A design point in the form design_text writes, cut to what recorded_choice reads.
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
