# Design notes

Each entry is a failure met while the circuit was built, with its cause and the fix that went in. Figures are from the schematic unless an entry says otherwise.

## Common-mode window from the device tables

The plan's headroom table used assumed saturation voltages. `tables/window.py` replaces them with the swept tables at the unit's own current densities (sink 4 uA/um at L = 1 um, NMOS cascode 1 uA/um at L = 0.5 um, tail and pair 0.67 uA/um). The low bound is the sink's saturation voltage plus the 50 mV that the bias tree leaves above it, the cascode's saturation voltage and the 44 mV node swing. The high bound is the supply less the tail's saturation voltage, the pair's source-gate voltage and the swing.

| corner | sink vdsat (V) | cascode vdsat (V) | tail vdsat (V) | pair vsg (V) | window (V) |
|---|---|---|---|---|---|
| tt | 0.169 | 0.119 | 0.152 | 0.428 | 0.382 to 0.576 |
| ss_cold | 0.138 | 0.094 | 0.127 | 0.503 | 0.326 to 0.466 |
| ff_hot | 0.197 | 0.140 | 0.172 | 0.343 | 0.432 to 0.700 |

The real ss_cold window is 140 mV wide, against the plan's 50 mV. The cold devices run closer to weak inversion at these densities, so their saturation voltages are lower than assumed. The binding corner is ss_hot instead, which the tables do not sweep. There the unit's operating point gave a sink saturation voltage of 0.208 V, a cascode's of 0.143 V and a tail's of 0.177 V, which leaves a window of about 80 mV near 0.44 V.

## Bias port left floating

The first filter run gave a current gain of -124 dB. The reference diode's gate was the `iref` net, and the `vbn` port of the bias cell was connected to nothing inside it, so every fold sink was off. `vbn` is now driven from the diode gate through a 15 kOhm rppd with 0.95 pF to ground. No dc current flows in it, and it filters the reference noise that reaches the sinks, which are the largest noise source.

## Zero-current state of the bias tree

After the 1 us supply ramp the filter sat with every node near ground. The NMOS cascode level was made by a branch fed from `vbp`, and `vbp` came through a cascode whose gate was that level, so the tree had a stable state with no current. The reference is now a low-voltage cascode in which the reference current alone sets both gate levels (a resistor between the cascode gate and the diode gate), so no level depends on another branch.

## Common-mode error over corners

The output common mode first sat 40 to 50 mV below `vcm` at ss_cold. The cmfb error amplifier has diode loads, so its static error is the corner-to-corner change in the current that its part of the sink must carry, divided by its transconductance. That current moved by 15 uA because the reference diode (1.3 um wide) and the sinks (5 um fingers) had different narrow-width shifts, and the NMOS mirror feeding the PMOS reference saw a drain voltage that moved by 0.3 V over corners. Every NMOS mirror device now uses the same finger width, both reference mirrors are cascoded, and the output branch was set to 40 uA so that the cmc part carries its nominal 20 uA at tt. The error is now 17 to 23 mV at every corner (`cm_error_mv` of the `ota` testbench).

## Excess phase of the unit

The first unit had 2 degrees of phase lag at 10 MHz, from the fold node (the 120 um input devices and the sinks on the cascode's source). A MIM capacitor across the degeneration resistor adds a zero that cancels it. It was first tuned with the unit driving 1 kOhm per side, which hides the output pole, and then gave 1.5 degrees of lead into a short. The capacitor is now tuned into a floating short, the load a capacitor node presents at 10 MHz (0.22 pF, +0.22 degrees at tt, within 0.83 degrees over corners in the `ota` testbench).

## Common-mode loop margin at the output stage

The cmfb testbench gave 31 degrees at U4o and 50 at node 1. U4o drives only the load, so its loop crosses over near 70 MHz, where the sense network (2 MOhm averaging resistors bypassed by 40 fF against the amplifier's gate capacitance) and the cmc node add their lag. The cmc part of each sink was halved, the error amplifier's current doubled (a lower cmc impedance) and the bypass capacitors raised to 0.35 pF. The weakest loop is still U4o's, now 74 degrees at tt.

## Headroom at ss_hot

With the sinks at gm/ID 7 and the tails at 9, the window closed at ss_hot (1.14 V, 85 C), where the sink's saturation voltage reached 0.257 V and the tail's 0.212 V. Both were made twice as wide (gm/ID 11 and 13 at tt). This raises their noise share, which the noise testbench reports.

## Common-mode reference over corners

The first `vcm` replica was the supply less a resistor drop and the input pair's source-gate voltage. It sat 90 mV below the window's centre at ss_cold and 20 mV from its top at ff_hot, because the rppd drop grows at the slow corner where it should shrink. `vcm` is now 0.63 of the supply less the source-gate voltage of an input-pair replica, from a resistor divider, which follows the window's centre at every corner.

## OSDI models lost in the command testbenches

A `.spiceinit` in a run folder hides the one in `SPICE_USERINIT_DIR`, which loads the kit's OSDI models, so every PSP device failed to load. `secleap.spice.run` now writes the thread setting followed by the user's start-up file into the run folder.
