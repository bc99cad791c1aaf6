Design review
=============

The plan was reviewed before circuit work by reviewers who had only the specification and the plan, and who worked concrete cases through it. Row 8 came from the first cut's own testbenches, and a second review of the plan after the first cut added rows 9 to 13, a third review of the tuning loop added rows 14 to 18, and a fourth review after the tuning loop's first cut added rows 19 to 25. Each finding is listed with the fix that went into the design and the test or run in this repository that covers it. Where that run does not exist yet, the row says so.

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
     - ``headroom`` testbench at every corner, on the extracted integrator 1 (row 13).
   * - 7
     - With the design point at 1.266 C0 the top code left 0.8 % at ff_cold, which an off bit's junction capacitance removes.
     - moderate
     - dC = 3.9 % of C0, design point 1.24 C0, off-bit residue counted in the bank.
     - ``trim`` testbench at ss_hot and ff_cold (best code and ``step_max_pct``), ``capbank`` testbench (span and steps). The test as written, every corner's best code inside codes 1 to 14, cannot hold with a linear trim at steps below 4 %: the corners spread the cutoff by 1.59 and such a trim spans at most 1.60, so ss_hot takes code 0 and ff_cold code 15. Row 9 replaces it.
   * - 8
     - The cmfb testbench injected only at the integrators' vcm pins, so the loop of U4o, which drives only the 0.2 pF load and has the least phase margin, was never measured.
     - serious
     - U4o has its own vcm pin and is measured with the integrators. The unit was compensated for U4o's load (cmc part halved, error amplifier current doubled, 0.35 pF sense bypass). U4o's loop is the weakest, at 72.1 degrees at tt and 70.7 at ff_hot (``signoff run``, schematic).
     - ``cmfb`` testbench, ``pm_wide5`` and ``pm_narrow5``, held at 50 degrees by the row ``cmfb_output_stage``.
   * - 9
     - The first cut's linear trim spans 1.54 with a 3.45 % step against a measured spread of 1.59, so ss_hot needs code 0 (9.74 MHz, 1.5 % left) and ff_cold code 15 (2.0 % left).
     - serious
     - Step counted against the lower cutoff, unit plate 0.0412 c0 and band-trim plates 1.06 times that, design point centred. The largest step is 3.80 %, but the end margin reaches only 2.4 to 3.0 %, short of the 3 % aimed at. It stands in ``signoff/pending`` as out of reach, with three recorded attempts under the row's ``out_of_reach``. Thermometer segments were not built, because they double the bank's transistors and the testbenches' run time.
     - ``trim`` testbench at every corner on the extracted integrator 1, ``end_margin_pct`` held by the row ``trim_end_margin``, and ``step_max_pct`` with its test of the lower-cutoff reading.
   * - 10
     - At ss_hot the seeds spread U1d's cascode margin with sigma 6.7 mV about 16.1 mV nominal, so about 0.8 % of parts put it in triode while ten seeds pass, and ss_cold gets no seeds.
     - serious
     - The spread was every node's common mode following the bias tree's reference mismatch. The reference devices were stacked to nine, nine and four times their area, and ``vcm`` was raised by about 12 mV.
     - ``headroom`` testbench on ten seeds at ss_hot and ss_cold, held by the row ``headroom_mismatch``, on the extracted integrator 1.
   * - 11
     - The planned model had no excess phase, though each unit's phase error moves the cutoff by 3.2 % per degree, and the wire loads at nodes 2 to 4 were in no block simulation.
     - serious
     - The unit model (``model/ota.va``) carries a first-order lead or lag, a ``ddt`` term on the transconductance fitted to the unit's transadmittance phase at 10 MHz (-0.57 degrees at ff_hot to +0.76 at ss_cold). The model filter adds the integrators' estimated wire loads at nodes 2 to 4 and takes node 1's whole admittance per code from the extracted integrator 1.
     - ``model`` testbench at every corner, ``fc_error_pct`` held at 3 % by the row ``model_agreement``: 0.28 to 1.01 %, worst at ff_hot (``signoff sim signoff/secleap.toml model`` at the five corners, 2026-12-22).
   * - 12
     - With each filter at its own best code, a 0.3 % model error can pick the neighbouring code and read 3.5 %, a 13 % fault can be trimmed back inside 2 %, and a fault that the model follows never fails the agreement row.
     - serious
     - Both filters are compared at the transistors' best wide code and at code 6, and ``fc_error_pct`` is the larger error. The model's own best-code cutoff is held at 9.6 to 10.4 MHz by the row ``model_cutoff``, on a testbench of its own that runs no transistor filter.
     - ``model`` and ``model_cutoff`` testbenches at every corner. The planted fault ``tests/faults/degeneration_half.patch`` halves the degeneration resistor of every schematic unit, which raises the model's G from 200 to 288 uS at tt, and the model's best-code cutoff reaches only 11.84 MHz at code 15, so ``model_cutoff`` fails (``signoff sim`` on a patched copy, tt, 2026-12-22).
   * - 13
     - Once integrator 1 is extracted, U1d's fold nodes and devices are renamed or gone, so the headroom testbench stops or reports the next-worst unit.
     - serious
     - The fold nodes, pair sources and cascode sources of U1d and U2b are labelled on metal in the drawn cell. The testbench reads them by name, finds the cascode fingers by their nets, and fails when a listed net or cascode is missing.
     - ``headroom`` testbench under ``signoff run`` on the extracted integrator 1, and its tests in ``tests/test_benches.py`` with a net removed and a cascode missing.
   * - 14
     - With the tuner inside the filter's top cell, every filter transient also evaluates about 1,800 idle standard-cell devices, several times the filter's own 410, and 35 tuning runs would take about 53 minutes on eight cores.
     - serious
     - The filter's testbenches instantiate ``secleap_filter``, the filter without the tuner. Only the ``tuning`` testbench holds the controller, with the tree and the three analog cells and no filter. The controller's gate netlist runs in Icarus through d_cosim, so one run takes about a minute and runs at every corner and on the mismatch seeds at tt, ss_cold and ff_hot.
     - CI wall time and the co-simulated tuning run's time (73 to 76 s of CPU over the five corners, ``signoff sim``, testbench of commit 4c5257c). The row ``tuning_master_agreement`` holds the tuning run's code equal to the code of the master's trials at every corner.
   * - 15
     - With the master's input held at Vr during the bank reset, the reset switches carry G Vr and the window starts from G Vr R_on, about a quarter of the threshold, which moves with G and the switch's overdrive over the corners.
     - serious
     - During the reset both inputs of the master unit sit on the ladder's centre, so the reset switch carries only the unit's offset current. The inputs also return to the centre while the strobe is high, so the bank holds Vd while the latch decides. k is set from a transistor run of the master at tt.
     - ``master`` testbench at every corner, ``master_wide`` and ``master_narrow``. The ``tuning`` testbench at tt, ``tuned_wide`` and ``tuned_narrow``.
   * - 16
     - An ac analysis after the tuning transient solves a fresh operating point at the sources' time-zero values and re-solves the flip-flops, so it measures a reset or arbitrary code and not the tuned one.
     - serious
     - The ``tuning`` testbench reads code and done from the transient's last point and runs the filter's ac in decks of their own, with DC supplies and the trim pins on that code.
     - ``tuning`` testbench, and ``tests/test_benches.py``, whose test checks that the ac deck carries the code read from the transient.
   * - 17
     - A second input pair that subtracts kVr decides at the pairs' transconductance ratio times kVr, which auto-zeroing cannot store, and separately mirrored tails move the threshold by 1.4 to 2.9 mV at three sigma.
     - serious
     - kVr is subtracted as charge. The comparator's input capacitors sample kVr while zero is high and move to the bank when zero falls, and its preamplifier stores its own offset at the same time.
     - ``comparator`` testbench on the cell alone, run outside CI at tt, ss_cold and ff_hot and on ten seeds at tt (residue within 0.08 mV, sigma 0.036 mV, schematic). The ``tuning`` testbench on ten seeds at tt, ss_cold and ff_hot, held by the rows ``tuned_wide_seeds`` and ``tuned_narrow_seeds`` (code 3 on every seed at ss_cold, 9.988 to 10.040 MHz wide, 2.037 to 2.050 MHz narrow, ``signoff sim``, testbench of commit 4c5257c), the ``master`` testbench's seeds in ``make budget``, and the ``comparator`` testbench's held residue on ten seeds at each of those corners (-0.078 to +0.035 mV at tt, -0.022 to +0.040 mV at ss_cold, -0.235 to -0.014 mV at ff_hot, schematic) in the tuning loop error budget record.
   * - 18
     - Resting the master by parking its gates on the filter's bias lines would lift vbp by about 53 mV and pull vbn by about 45 mV at each wake, halving every unit's current for about 0.3 us during a tune request.
     - serious
     - The master unit stays biased from the filter's lines. The ladder and the comparator rest by series switches in their own branches, driven by rest.
     - ``make tune-tone`` records the filter's output tone and the node common modes across the power-up run and one requested run at tt, with the analog cells as transistors and the controller co-simulated. Its first run with the whole top cell as transistors (commit 588428c) stopped on a time step too small at 2.4 us. With the controller co-simulated (commit c87301b, 2026-12-23) both runs finished and the tone's amplitude moved by at most 0.019 %, but every node's common mode fell by 16 to 22 mV against its level between the two runs, about 0.1 us after the tune request, when rest fell, because the ladder's and the comparator's branches switch on the filter's vcm and bias lines (design notes, "Common modes moved by the tuner's rest switches"). No fix is in yet.
   * - 19
     - The tuning testbench ran the controller as 2,204 standard-cell transistors. Its transient stopped on a time step too small at every corner (in the supply ramp at ss_cold and ff_cold, at clock edges at ss_hot and tt), one run took about an hour, and CI took 3,801 s with no tuned figure at any corner.
     - serious
     - The controller's gate netlist runs in Icarus inside ngspice through d_cosim, bridged to the analog cells, which stay transistors. Inputs cross one threshold at half the supply, and outputs drive the corner's supply through a flip-flop's output resistance with its liberty edge times. The tuning rows run at every corner and on ten seeds at tt, ss_cold and ff_hot with the loop itself.
     - ``tuning`` testbench at the five corners and on the seeds (rows ``tuned_wide``, ``tuned_narrow``, ``tuning_master_agreement``, ``tuned_wide_seeds``, ``tuned_narrow_seeds``), ``tests/test_cosim.py`` (each trim pin on its own code pin, a missing compiled netlist stops the testbenches), and CI's wall time in the closing record of the run.
   * - 20
     - The controller's gate netlist, run in Icarus with the kit's cell models, held code, rest and done at X after rst_n rose, because its reset branch read the uninitialised state register. The RTL's reset test passed, since an if-statement reads X as false.
     - serious
     - rst_n clears every register through a reset synchroniser (asynchronous assertion, release on clk), and the tuned code resets to 6. The self-checks and the reset test run on the RTL and on the gate netlist.
     - ``logic`` testbench on both (rows ``logic_bench`` and ``logic_reset`` count both runs), ``tests/test_logic.py`` (a missing netlist or cell model fails). The old controller gave 14 unknown outputs on its gate netlist (design notes, "Unknown outputs after reset on the gate netlist").
   * - 21
     - The controller did not see pd. With pd high from power-up, or rising during a run, the trials ran on an unbiased master and the search ended at code 0 or 15, which was then kept through the power-down.
     - serious
     - pd enters through a synchroniser that pd sets at once and that clk releases. No trial runs while pd is high, an interrupted or requested run starts after pd falls and the 240-period wait, done stays low until a run finishes with pd low throughout, and the banks keep the last finished code.
     - ``logic`` testbench cases for each pd sequence, clock running and stopped, on the RTL and the gate netlist. ``pd_release`` testbench at tt (pd released 10 us after rst_n, row ``pd_release_code_difference``) and ``retention`` testbench at every corner (row ``retention_code_moves``).
   * - 22
     - A clocked flip-flop of the kit draws about 1.2 uA at 40 MHz with its input steady, so the controller's registers would draw about 45 uA with the clock running during pd, against the 1 uA row, and d_cosim shows no supply current of the logic.
     - serious
     - The datasheet requires clk held low while pd is high. The power_down testbench adds the controller's leakage from the kit's Liberty files to the co-simulated analog current, and prints the current with the clock running beside it.
     - ``power_down`` testbench (rows ``power_down_current`` at tt, ``power_down_current_corners`` at every corner), ``tests/test_liberty.py``.
   * - 23
     - The elliptic variant's node voltages peak at 1.25 to 1.83 I/G on nodes 2 to 5, up to 2.10 I/G with the ss_cold excess phase, while a headroom tone at the passband edge misses two of the peaks, and node scaling costs dynamic range.
     - serious
     - Headroom tones at each node's peak frequency with seeds at the slow corners, node scales from the ss_cold peaks, summation units as split fingers, and a dynamic-range row of 43 dB for the variant.
     - Not run yet. The elliptic variant is not built and stands in ``signoff/pending``.
   * - 24
     - The measured terms of the tuning budget total 5.3 %, and the corners pass only at the quantisation phases that their untrimmed cutoffs happen to give. A part between the corners can tune outside the cutoff limits while CI passes.
     - serious
     - The plan states the measured total. The excess-phase terms must fall to about 0.8 % and the unit matching to about 0.5 % before the tuned rows hold between the corners.
     - ``make tune-sweep``, the tuning over temperature record (master testbench at ten temperatures, both processes and both supply ends, ten seeds at the worst point, commit 22a7104). It found the narrow band's tuned cutoff at 2.099 MHz at ss, 1.14 V, 35 C, outside its limit by 0.95 % of the target (2.103 MHz with the seeds), and the wide band's at 10.364 MHz there. The fix is not built yet.
   * - 25
     - One leaf holding the filter, the bias tree and tuner_analog would put about 650 devices in every tuning deck and the tuner's idle devices in every filter deck, about 480 core-minutes of CI for secleap.toml alone.
     - serious
     - secleap_core holds the four integrators and U4o only, the tree is a drawn leaf of its own, and the top cell joins the three leaves one level above.
     - Not run yet. The core and the tree are not drawn and stand in ``signoff/pending``.
