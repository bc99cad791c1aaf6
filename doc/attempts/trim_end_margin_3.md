# trim_end_margin, attempt 3: its own narrow-band unit, centred in both bands

The trim unit stayed at 0.0412 c0 (largest step 3.80 %). The band-trim plates got their own unit of 1.06 times the wide one, and the nodes and the band section were scaled to centre the corners on the span in each band on its own.

Run: the trim testbench at the five corners on the schematic (`signoff sim signoff/secleap.toml trim`), 2026-12-22, and again in CI on the extracted integrator 1 (`signoff run signoff/secleap.toml`, commit 1878b0f).

Result: 2.4 to 2.9 % on the schematic. On the extracted integrator 1 the least end margin is 2.42 % at ff_cold (wide band, code 15), and the other corners give 2.56 % (ff_cold, narrow) to 3.77 %. This is the design that is kept.

A fourth route was analysed and not built. Fifteen thermometer segments of geometric weight would reach about 3.2 %, but their decoder and band gates more than double the transistor count of every bank and the run time of every filter testbench.
