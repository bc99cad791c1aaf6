# integrator1_phase, attempt 2: longer NMOS cascodes

The NMOS cascodes were drawn 90u/0.75u in place of 60u/0.5u, for a higher intrinsic gain and so less output conductance on node 1.

Run: the integrator1 and headroom testbenches at the five corners on the schematic (`signoff sim`), 2026-12-22.

Result: integrator 1 read -0.2 to 0.3 degrees, inside the row, but the larger gate-source voltage of the cascodes took U1d's cascode margin at ss_hot from 17 mV to -32 mV, which fails the headroom row. Not kept.
