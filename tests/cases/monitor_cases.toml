# Frequency monitor cases of tests/logic/test_monitor_rtl.py
#
# Each ratio is the ring's frequency over the 250 MHz reference: the band
# set's ends over the corners (1.66 GHz slow and 6.07 GHz fast, osc bench),
# the plan's 2.3 and 4.4 GHz, N = 10 and 16, and a ratio between integers.
# At 6.07 GHz a 256-cycle window reads 777 of the 1023 that 10 bits hold.
ratios = [6.64, 9.2, 10.0, 13.3, 16.0, 17.6, 24.28]

# Window phases, every one at every ratio
# The reference's first edge comes ref_phase div8 periods after the ring
# starts, and rst_n is released release_cycles reference cycles after that
# edge, which sets where the capture cycle falls against the ring. tree is
# the clock-tree delay from the div8's state to clk_div8 in ring cycles.
# start is the sequencer's start: cold (reset, band search, calibration and
# on), track or acquire (presets in tracking or geared acquisition).
[[phase]]
ref_phase = 0.13
release_cycles = 2.25
tree = 0.0
start = "cold"

[[phase]]
ref_phase = 0.47
release_cycles = 3.5
tree = 1.0
start = "track"

[[phase]]
ref_phase = 0.71
release_cycles = 4.75
tree = 2.0
start = "acquire"

[[phase]]
ref_phase = 0.94
release_cycles = 5.875
tree = 3.5
start = "cold"

[[phase]]
ref_phase = 0.02
release_cycles = 2.0625
tree = 0.5
start = "track"

[[phase]]
ref_phase = 0.33
release_cycles = 3.9375
tree = 3.0
start = "cold"

[[phase]]
ref_phase = 0.58
release_cycles = 4.4
tree = 1.5
start = "acquire"

[[phase]]
ref_phase = 0.86
release_cycles = 5.6
tree = 2.5
start = "track"

# Windows read one after another from one reset, the same at every phase
# code is written to mon_win and limits place [mon_min, mon_max] around the
# ideal reading r: tight is [floor r, ceil r] (no flag), inside one wider
# (no flag), above puts mon_max at floor r - 1 and below puts mon_min at
# ceil r + 1 (flag). Codes 5 to 7 read as 4.
[[window]]
code = 0
limits = "tight"

[[window]]
code = 0
limits = "above"

[[window]]
code = 1
limits = "below"

[[window]]
code = 2
limits = "tight"

[[window]]
code = 3
limits = "above"

[[window]]
code = 4
limits = "below"

[[window]]
code = 7
limits = "inside"

[[window]]
code = 0
limits = "tight"
