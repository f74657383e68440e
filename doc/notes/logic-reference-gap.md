# Reference gap moved the band search

A gap of a few reference cycles inside a band-search trial, shorter than MON_TIMEOUT, stretched one reference cycle, and its div8 advance was read modulo 16, so the trial's count moved by -3 to +12 with no flag. With code 8 placed 2.4 counts below the threshold, gaps of 2, 3, 4, 7, 20 and 40 edges kept its bit on the earlier logic and the search ended on code 8, 20 MHz below 2.4 GHz, instead of code 7.

Every band at every corner advances 2.6 to 3.4 states a reference cycle, read as 1 to 5 when a sample falls on a bit in flight. The reference domain now flags any other advance, and a trial with a flagged cycle is counted again, up to three times in one calibration before cal_fail.

The first version repeated every trial with a flagged cycle, so a divider free-running near 1.2 GHz, which flags every cycle, took four trials to reach cal_fail. The free_divider case's limit of 8 µs would have been missed (a local run of that case at 1.2 GHz failed its flag check). A gap gives one flagged cycle, so a third one in a trial now ends the calibration in cal_fail at once, 1.73 µs after enable at 1.2 GHz. The reference_gap cases with 1 to 40 missing edges all end on code 7. Gaps of 5 and 10 edges alias into 1 to 5 and are not seen, which moves the count by at most 2 and leaves the decision unchanged here. A band within 2 counts of the threshold can still go either way after such a gap, as it can by the count's own rounding to within 1.
