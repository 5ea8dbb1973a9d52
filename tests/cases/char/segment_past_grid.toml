# Characterisation grid and the library's thresholds (percent of the peak)

# The fall thresholds sit above the highest residue that a recovering output is left at,
# so the falling event is the output leaving its high level and exists at every load.
[thresholds]
rise_delay = 50
rise_slew = [20, 80]
fall_delay = 80
fall_slew = [90, 70]

# One segment (a quarter of the power-clock period) for each index_1 point; a rising table
# is indexed by 0.6 of it (20-80%), a falling one by 0.2 (90-70%).
[grid]
segments_ns = [1.5, 2.5, 4.0, 6.5, 10.0]
loads_ff = [1, 4, 12, 40]
bisection_steps = 7

# every point must reach this share of the peak by the end of its hold
[levels]
high = 0.9

# the nominal point just past the grid
[nominal]
segment_ns = 10.001
load_ff = 4

# The rising clock arcs take the slower of two waits before the measured rise: one segment, as
# in a pipeline, and this long one, after which an output kicked below ground has leaked back
# towards 0 V and starts its rise sooner.
[history]
long_wait_ns = 20
