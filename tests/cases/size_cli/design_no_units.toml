# The small design point without its [units] table.
block = "biquad"
arrangement = "gain stage"

[choice]
degeneration = 1.7
gm_over_id = 16.0
c_float = 3e-12
node_b = 0.8
overhead = 0.5
