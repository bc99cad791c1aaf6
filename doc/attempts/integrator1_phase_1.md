# integrator1_phase, attempt 1: no capacitor across the degeneration

The 0.26 pF MIM capacitor across each unit's degeneration resistor was removed, so that the unit's own lag at the fold node cancels part of node 1's lead.

Run: the integrator1 testbench and the filter testbenches at the five corners on the schematic (`signoff sim`), 2026-12-22.

Result: integrator 1 read 0.5 to 0.9 degrees, still over the 0.75 degrees of the row at some corners, and the passband deviation rose to 0.37 dB at ss_hot. Not kept.
