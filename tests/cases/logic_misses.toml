# Logic bench cases that miss today and stay in the bench
# Each listed case still runs and prints MISS. It is counted under
# listed_misses, not under failures, and signoff/pending carries the row
# that it belongs to.

[[miss]]
name = "relock_low_15_16"
reason = "relocks in 1.043 us against 1 us: the gear ends about 2.5 codes short and a second 64-sign judgement is needed (relock row, pending)"
