# trim_end_margin, attempt 1: a larger trim unit

The trim unit plate was raised from 0.0412 c0 to 0.0418 c0 in every bank, so that the binary span 1 + 15x covers more of the 1.59 spread of the untrimmed wide cutoff over the corners.

Run: the trim testbench at the five corners on the schematic (`signoff sim signoff/secleap.toml trim`), 2026-12-22.

Result: the largest step rose to 3.87 % against the lower cutoff. The design holds the step to 3.85 %, which leaves room under the 4 % limit for the extraction and the mismatch seeds, so this unit was not kept.
