# integrator1_phase, attempt 3: capacitors on the fold nodes

A 0.15 pF capacitor was placed on each fold node of the units, to add lag that offsets node 1's lead.

Run: the integrator1, trim and headroom testbenches at the five corners on the schematic (`signoff sim`), 2026-12-22.

Result: integrator 1 read -0.3 to 0.3 degrees, inside the row, but the passband deviation rose to 0.45 dB and the headroom to -1 mV at ss_hot, which fails the headroom row. Not kept.

A fourth attempt, a cross-coupled PMOS pair at node 1 as a negative conductance, cancelled the loss at one corner and spread the phase by 1.5 to 1.8 degrees over the corners. Not kept.
