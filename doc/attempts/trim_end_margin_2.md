# trim_end_margin, attempt 2: a unit of 0.0415 c0, centred

The trim unit plate was set to 0.0415 c0, and every node and the band section were scaled so that the two end corners (ss_hot at the lowest code, ff_cold at the highest) sat at equal distances from the target.

Run: the trim testbench at the five corners on the schematic (`signoff sim signoff/secleap.toml trim`), 2026-12-22.

Result: the least end margin was 2.7 %, against the 3 % of the row. A corner that falls between two codes loses up to half a step, and the spread leaves the end corners about 1 % from the target, so the middle corners set the margin.
