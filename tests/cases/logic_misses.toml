# Logic bench cases that miss today and stay in the bench
# Each listed case still runs and prints MISS. It is counted under
# listed_misses, not under failures, and signoff/pending carries the row
# that it belongs to.
#
# Both walks of the low gain set miss the pump-code check of F10 by two
# codes at N = 14. Their relocks meet 1 us. A rescale takes the span of the
# band in use from a piecewise line through the spans at bands 2, 12 and
# 22, and the low set's band step stops falling at band 15, so the line
# reads the span there about a tenth high.

[[miss]]
name = "walk_low_10_16_F10"
reason = "the step 13 -> 14 keeps pump code 20 where a fresh calibration gives 22: the rescale's span line misses the low set's bend at band 15 (F10 of the logic bench)"

[[miss]]
name = "walk_low_16_10_F10"
reason = "the step 15 -> 14 keeps pump code 20 where a fresh calibration gives 22: the rescale's span line misses the low set's bend at band 15 (F10 of the logic bench)"
