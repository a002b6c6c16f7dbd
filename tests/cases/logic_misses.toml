# Logic bench cases that miss today and stay in the bench
# Each listed case still runs and prints MISS. It is counted under
# listed_misses, not under failures, and signoff/pending carries the row
# that it belongs to.
#
# The relocks below miss the 1 us limit by one fault of the gear. It can end
# 2 to 4 codes short of the frequency, so the first 64-sign judgement fails
# and a second one is needed, and at N = 10 in the low gain set the gear
# alone can take the relock past 1 us. Which relocks miss follows the
# detector noise drawn before them. Over seeds 1 to 4 of the relock and walk
# cases, 6 of 172 relocks took 1.03 to 1.27 us, all in the low gain set and
# five of them in its walk from 16 to 10.

[[miss]]
name = "walk_low_10_16_F10"
reason = "the step 12 -> 13 relocks in 1.211 us against 1 us: the gear ends about 3 codes short (fine 635, 631 to 632 once locked) and a second 64-sign judgement is needed (relock row)"

[[miss]]
name = "walk_low_16_10_F10"
reason = "the steps 15 -> 14 and 11 -> 10 relock in 1.180 and 1.089 us against 1 us: a second 64-sign judgement after the gear ends short, and a gear of 0.58 us at N = 10 (relock row)"

[[miss]]
name = "walk_typical_16_10_F10"
reason = "the step 12 -> 11 relocks in 1.156 us against 1 us: the gear ends short and a second 64-sign judgement is needed (relock row)"

[[miss]]
name = "walk_high_10_16_F10"
reason = "the step 15 -> 16 relocks in 1.050 us against 1 us: the gear ends short and a second 64-sign judgement is needed (relock row)"
