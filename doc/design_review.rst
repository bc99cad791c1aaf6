Design review
=============

The plan was reviewed before circuit work by reviewers who had only the specification and the plan, and who worked concrete cases through it. A second review of the plan added the last row. Each finding is listed with the fix that went into the design and the test or run in this repository that covers it. Where that run does not exist yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A unit sized at 50 uA per side with R = 7.5 kOhm gives a port transconductance of 1/(R + 2/gm) = 100 uS, not 200 uS, so the capacitor table puts the cutoff near 5 MHz.
     - serious
     - G is defined once as the port transconductance and tau = C/(2G). The pair runs at 60 uA per side (gm 1.1 mS) with R = 3.1 kOhm.
     - ``ota`` testbench (``g_us`` into a floating short, 200.5 uS at tt under ``signoff sim``), ``trim`` testbench ``fc_wide_untrimmed_mhz`` at every corner.
   * - 2
     - Eight units summed over one noise bandwidth understate the output noise. Each unit reaches the output through the transfer from the node it drives, and U4o is unfiltered, so the bandwidths add to 102.6 MHz.
     - serious
     - Noise budget per device group, sinks in strong inversion, dynamic range expected near 47 dB. The noise testbench finds its own best code.
     - ``noise`` testbench at every corner with each unit's share, ``unit_noise`` testbench by device group.
   * - 3
     - Dividing the load voltage by a nominal 5 kOhm reads +0.9 dB at ss_hot and -1.0 dB at ff_cold on a correct filter, because the rppd load moves with the corner.
     - serious
     - The load current is read by a 0 V source in series with each half of the load, in the testbenches only.
     - ``function`` testbench at every corner.
   * - 4
     - Two units with their own cmfb amplifiers on one node fight over it. A 13 mV offset between them moves about 13 uA per side and starves the output branch at the signal peaks.
     - serious
     - Integrators are grouped by the node they drive and their units' cmc ports are joined. The output branch carries 30 uA, of which at least 13.3 uA is left at the signal peak at every corner (``signoff run``, schematic, no mismatch).
     - ``headroom`` testbench prints every unit's least output-branch current; the row ``branch_mismatch`` holds it above 3 uA on ten fixed mismatch seeds at tt (least 11.5 uA).
   * - 5
     - The cmfb loop lay wholly inside the unit, so the testbench had no place to break it.
     - serious
     - Every integrator brings out its own vcm pin (``secleap_core``), and the testbench injects in series with it, T = H/(1 - H).
     - ``cmfb`` testbench at every corner, wide code 0 and narrow code 15.
   * - 6
     - An operating point at 15 uA puts the swing only on nodes 2 and 4, so node 3's 87 mV peak near 8.7 MHz is missed. Saturation voltages cannot be probed in an extracted integrator.
     - serious
     - Transient at 15 uA peak at 1, 8.7, 11.4 and 17.6 MHz, drain-source voltages from node voltages, saturation voltages from a schematic unit in the same deck.
     - ``headroom`` testbench at every corner. The extracted integrator is not drawn yet.
   * - 7
     - With the design point at 1.266 C0 the top code left 0.8 % at ff_cold, which an off bit's junction capacitance removes.
     - moderate
     - dC = 3.9 % of C0, design point 1.24 C0, off-bit residue counted in the bank.
     - ``trim`` testbench at ss_hot and ff_cold (best code and ``step_max_pct``), ``capbank`` testbench (span and steps).
   * - 8
     - The cmfb testbench injected only at the integrators' vcm pins, so the loop of U4o, which drives only the 0.2 pF load and has the least phase margin, was never measured.
     - serious
     - U4o has its own vcm pin and is measured with the integrators. The unit was compensated for U4o's load (cmc part halved, error amplifier current doubled, 0.35 pF sense bypass). U4o's loop is the weakest, at 72.1 degrees at tt and 70.7 at ff_hot (``signoff run``, schematic).
     - ``cmfb`` testbench, ``pm_wide5`` and ``pm_narrow5``, held at 50 degrees by the row ``cmfb_output_stage``.
