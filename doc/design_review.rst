Design review
=============

The plan of unasteer was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. Each finding below is a case that they worked through by hand, with the fix that
the plan took and the test or run that covers it. The last column says whether that test exists in this
repository now. Nothing in the first review was simulated by the reviewers.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The two-phase result was taken as half the difference with the trial code following X. At 0.5 mA
       with X = 67, R = 64 and 0.5 LSB of offset the stored correction came out -0.25 instead of -3 LSB.
     - high
     - The trial code always goes to CALA and the rest to CALB, only X and R swap, and
       delta = t_B - t_A, so the offset and the mirror ratio drop out. c_k = sum of lower c_i - delta_k.
     - Controller testbench, cases ``DR-1`` (exists). dac bench at tt (exists).
   * - DR-2
     - SUBDAC clear bits went to the outputs in MSB steps. With a perfect array the SUB step set
       s = 2 LSB and 511 to 512 ended 6 LSB off.
     - high
     - SUBDAC clear bits always go opposite the dummy, so the trim moves the dummy in 0.5 LSB steps and
       its residual cancels at the major carries.
     - Controller testbench, cases ``DR-2`` (exists). dac bench at tt without mismatch (exists).
       Model with a perfect array (not built).
   * - DR-3
     - The LSB array's own 31-to-32 carry lies inside every major carry and every search. Drawn at the MSB
       density its error reaches 1 LSB after calibration.
     - high
     - The LSB array is the ruler and is sized for a 32-carry sigma of 0.1 LSB at 0.5 mA.
     - dac bench prints ``carry32_lsb`` per sample (exists). Model over 40 seeds (not built).
   * - DR-4
     - A ratio error g of 1.5% between MSB units and LSB array clips the 512 correction at +-8 LSB in about
       40% of seeds while READY still rises.
     - high
     - Corrections of +-16 LSB, ratio budget of +-1%, CAL_ERR for a correction at its limit, and a
       saturating adder.
     - dac bench prints c_1 to c_4 and ``g_pct`` (exists). Controller testbench case ``DR-4`` (exists).
       Model with g = +-2% (not built).
   * - DR-5
     - The longest run was estimated at 20 to 35 minutes, which put CI past its aim.
     - high
     - One range per dac run, started from the operating point, with two codes on either side of each
       carry. The full transistor sweep is a make target.
     - CPU time per simulated microsecond is printed by every dac run and recorded in the README (exists).
   * - DR-6
     - A near-tie left DECIDE between the bridge thresholds, so the controller saw an unknown.
     - high
     - Regenerative latch reset before each decision, DECIDE captured by a kit flip-flop, bridge
       thresholds equal at VDD/2.
     - comparator bench at 0 and +-10 nA (exists). convert at tt without mismatch (exists). Controller
       testbench case ``DR-6`` (exists).
   * - DR-7
     - The DNL split added quantisation and comparator error linearly and left out silicon noise.
     - medium
     - Root-sum-square split of 0.45 LSB at 3 sigma, comparator target 0.05 uA, noise from .noise injected
       in the model.
     - comparator bench prints ``resolve_05_ns`` (exists). Noise estimate and model (not built).
   * - DR-8
     - An 8-clock decision left no time to retime the switches and capture DECIDE at the slow corner.
     - medium
     - 10 clocks per decision.
     - dac bench prints ``decide_margin_ns`` (exists).
   * - DR-9
     - Reset release and RANGE changes started calibration early or left stale corrections.
     - medium
     - One start sequence with a wait, a reset synchroniser, READY low within 2 clocks.
     - Controller testbench, cases ``DR-9`` (exists). startup bench, from the supply ramp and from EN (exists).
       convert releases RST_N at the end of the supply ramp (exists).
   * - DR-10
     - The binding headroom node is the switch common source, not the output.
     - medium
     - Source and cascode each 50 mV above Vdsat at the slow corner, full scale, 2 mA.
     - dac bench prints ``source_margin_v`` and ``cascode_margin_v`` (exists).
   * - DR-11
     - A diode-connected PMOS mirror input sits 0.5 V below VDD and starves the NMOS stack.
     - medium
     - Regulated mirror inputs hold CALA and CALB within 0.2 V of the output level.
     - dac bench prints ``cala_drop_v`` and ``calb_drop_v`` (exists). Stability bench of the mirror loops
       (not built).

Second review
-------------

A second reading of the plan and the specification gave two more cases. They were checked against the
first circuit as described below.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Covered by
   * - R2-1
     - In the SUB step T is only 4 LSB, so a dummy error of 3 LSB plus 3 LSB of comparator offset and
       mirror error (0.5 mA range) clips t_B at 3.75 and leaves the dummy 1.25 LSB wrong. The jump shows
       where v crosses 64, not at the major carries, so the DNL rows can't see it.
     - high
     - Fixed in the controller. An offset step runs ahead of the SUB step and searches a 6-bit offset
       current (0.5 uA steps, +-31.5 uA) once with the dummy on each side. The mean of the two results
       nulls the offset alone, and it is held to the end of the calibration. A SUB or offset search that
       still ends at its limit sets CAL_ERR. We took a fixed-length search in place of repeating the SUB
       step, because a repeat would move READY by up to 2 us and every bench schedules its codes from a
       fixed READY edge. It costs 14 decisions per calibration.
     - Controller testbench, seven ``R2-1`` cases, two of them expecting CAL_ERR (exist, pass). The
       comparator's offset current source and a dac run at 0.5 mA with mismatch (``dummy_dnl_lsb``).
   * - R2-2
     - Calibration noise at the MSB 512 step in the 0.5 mA range (about 0.15 LSB rms) is not in the DNL
       budget. With it, the 3-sigma DNL reaches 0.56 LSB. Transient runs are noiseless, so no row sees it.
     - medium
     - Estimated, not fixed. The noise bench holds the sources, the mirror and the comparator (in reset) at
       the MSB 512 step and runs .noise with the input at CALA. The input-referred density, integrated
       from 1 kHz up to the 25 MHz noise bandwidth of the 20 ns from strobe to capture, gives 0.40 to
       0.50 LSB rms per decision at 0.5 mA over tt, slow and fast (CI run of e73f0ad), about three times
       the review's figure. In hand runs at tt the mirror pairs gave about half of the in-band noise, and
       the mirror pairs and the comparator's sinks the flicker part in about equal shares. At 3 sigma
       that is 1.2 to 1.5 LSB, far more than the DNL budget can carry, so repeated decisions per phase or
       a quieter mirror are still needed.
     - Noise bench and its stretch row ``decision_noise`` (exist, estimate). The budget and the model with
       that noise are not built (pending list).

Review of the first circuit
---------------------------

The first whole circuit was read as a design review: its netlists, benches, design notes and hand-run
figures. Single-block operating points and AC runs of the arrays, the mirror and the comparator were made at
the three corners and at both ends of the temperature range, the whole-circuit cost was profiled on the dac
deck, and the controller RTL was run against a behavioural array with random source errors, offsets and
mirror ratios. A second reading covered the change of the clocking and its CPU budget (CR-9 to CR-11).

.. list-table:: Review of the first circuit
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Covered by
   * - CR-1
     - A whole-circuit run cost 1,160 to 1,600 s of CPU per simulated us, because every driver was retimed
       at 200 MHz and ngspice evaluates every device at every time point. CI stopped every dac, convert and
       power run at its time-out, so no calibrated row was judged.
     - high
     - Fixed. The controller gates the drivers' clock and the DECIDE capture clock, so in calibration the
       analog netlist sees one retiming pulse and one capture pulse per decision. The dac bench slows its
       clock after READY. Simulator settings and the operating-point start were chosen by measurement
       (design notes, "Simulation time").
     - Every whole-circuit bench prints ``cpu_s`` (exists). Controller testbench case ``CR-11`` checks every
       gated pulse (exists). driver_hold bench (exists).
   * - CR-2
     - The mirror copy left saturation above about 300 uA, with a copy gain of 0.15 at 1.06 mA, so the
       comparator load's offset referred to the input reached 73 to 87 uA sigma.
     - high
     - Fixed. The copy cascode is servoed so that the copy drain sits at the CALA level, and a copy of the
       sense device takes the sense current back from each copy. Copy gain 0.94 to 1.07 and copy margin
       +31 to +126 mV from 31 uA to 1.1 mA at every corner and both temperatures, and the offset over 3 samples is
       7.1 to 19.8 uA at 1.1 mA (hand runs of signoff sim, schematic).
     - mirror bench over 31 uA to 1.1 mA with a trial step (exists). offset bench over 3 mismatch samples
       (exists). dac runs print ``search_limits`` (exists).
   * - CR-3
     - In the SUB step the comparator's input-referred offset (5.0 uA sigma at 31 uA, slow) rails the SUB
       search in most samples at 0.5 mA. The error shows where v crosses 64, which the DNL rows do not see.
     - high
     - Controller side fixed with R2-1. Hand runs of the dac bench at slow, 0.5 mA, samples 1 and 2, before
       the comparator had its offset current, showed the search railed without it (``dummy_dnl_lsb`` 0.89
       to 1.18 LSB). A related case was found in the same runs: a mirror ratio error moves the balance of
       later MSB steps in proportion to the routed current, and it clipped the MSB 512 search of sample 1
       at 0.5 mA in every corner. Each MSB search window is now centred where the previous steps predict
       the balance, and those two runs went from 0.598 and 0.603 LSB to 0.395 and 0.280 LSB.
       The offset current source in the comparator is on the pending list (``sub_offset_trim``).
     - Controller testbench cases ``R2-1`` and ``CR-2`` (a 7% mirror ratio error, which fails with the
       window fixed in the middle; exist, pass). dac prints ``dummy_dnl_lsb``, ``offset_steps`` and
       ``search_limits`` (exist). Model INL (not built).
   * - CR-4
     - The ratio error g is 1.6 to 3.5% in the 0.5 mA range, and at fast, 85 C, 0.5 mA the MSB 512
       correction passes its limit. The VBN diode's cascode is in triode there.
     - high
     - Fixed. An MSB finger's current rises about 30%/V with its drain voltage and a four-finger LSB stack's
       hardly at all, so g followed the source drain voltage. VBC now comes from a replica of the array
       cascode on a poly resistor and a triode finger, which holds the source drain voltage near 0.28 to
       0.35 V at 2 mA and 0.17 to 0.22 V at 0.5 mA, following Vdsat over temperature. The LSB stacks got
       twice-density cascodes and fingers 10 nm longer, which balance the two ranges. The VBN diode's
       cascode drain sits a level shift above VBN. g is -0.41 to +0.35% at every corner, both temperatures
       and both ranges, and -0.50 to +0.75% over 3 mismatch samples; the VBN cascode keeps at least 19 mV
       (sources bench, hand runs of signoff sim, schematic).
     - sources bench, rows ``ratio_error``, ``ratio_error_mismatch`` and ``vbn_cascode_margin`` (exist).
       dac bench prints ``g_pct`` and c_1 to c_4 at every corner (exists).
   * - CR-5
     - At slow, 85 C, 2 mA the cascodes leave saturation (margins -44 and -50 mV).
     - medium
     - Fixed. With the replica VBC of CR-4 the MSB unit's two margins still added up to only about 70 mV at
       slow, 85 C. The MSB switches are now 48u ng=6 (twice as wide, 8 um fingers, which have a lower
       threshold than narrow ones), the LSB switches are at twice their density and wider below 2 LSB, and
       the VBC replica runs four fingers at four times the current, so that its mismatch no longer moves the
       split between source and cascode. At slow, 2 mA the least source and cascode margins are 62 and 62 mV
       at 85 C and 99 and 95 mV at -40 C (sources bench on the extracted array, hand runs of signoff sim),
       and over 3 mismatch samples on the schematic they stayed at 56 mV or more.
     - sources bench, rows ``source_margin`` and ``cascode_margin`` at -40 and 85 C (exist). dac prints both
       margins at its corners (exists).
   * - CR-6
     - The comparator threshold is set by 0.36 fF of extra load on INB, tuned at tt.
     - medium
     - Fixed. The comparator was rebuilt with common-gate inputs, split sinks that close the
       voltage-current feedback and the common-mode loop together, a reset that shorts both inputs and both
       gain nodes, and a complementary latch. No device is sized to set a threshold. Its offset over 3
       samples is at most 3.8 uA at 31 uA and 31 uA at 1.1 mA (fast), which the offset step of R2-1 and the
       MSB search window of CR-3 absorb. resolve_05_ns is 8.4 to 24.3 ns at every corner and temperature,
       24.3 ns at slow, 85 C, where the first case still meets the mirror's start-up (hand runs of signoff
       sim, schematic).
     - comparator bench at every corner and temperature (exists). offset bench over 3 samples and
       offset_trim bench (exist). The comparator bench itself runs without mismatch
       (``comparator_mismatch`` on the pending list).
   * - CR-7
     - The comparator has no common-mode feedback, and no loop's stability is shown.
     - medium
     - Fixed. The common-mode loop of the new comparator has one dominant pole set by 150 fF from each gain
       node to its input. Every loop is opened by double injection at its gate in generated copies of the
       mirror and comparator: the mirror input loops, the copy-cascode servos and the comparator's loop, at
       31 uA and 1.1 mA. The worst phase margin is 55.2 deg at tt, 52.4 deg at slow and 63.4 deg at fast,
       all on the mirror input loop at 31 uA (hand runs of signoff sim, schematic).
     - stability bench, locked row ``stability`` (exists).
   * - CR-8
     - The startup bench reused ``meas`` results in a loop, the sources deck named a fixed kit path, and the
       README named hand runs otherwise.
     - low
     - Fixed. Every measure in the startup loops is checked, the sources deck runs through signoff, and
       the README says "hand runs (signoff sim)".
     - startup and sources benches (exist).
   * - CR-9
     - The first CPU budget of 4 core-hours with a 450 s dac run could not be met.
     - high
     - Budget restated as 90 minutes of CI on 8 cores, aiming at 60. Fewer decisions (7-bit MSB searches,
       64 decisions) and cheaper edges were taken.
     - Each whole-circuit bench prints ``cpu_s``, and the README gives the CI wall time (exists).
   * - CR-10
     - A hold rule over the longest gated interval can't be met, because reset and the wait hold the gate
       closed for an unbounded time.
     - low
     - The rule covers one decision at fast, 85 C, with the data unchanged. The driver holds without a
       keeper.
     - driver_hold bench and row at the fast corner (exists).
   * - CR-11
     - A gate enabled from a decision's last edge gives no pulse on the edge that leaves the wait, and a
       gate that opens late after READY was hidden by benches that apply their first code 20 clocks late.
     - medium
     - Fixed. The gate passes the edge that leaves the wait, each edge that applies a trial code, and every
       edge from READY on.
     - Controller testbench case ``CR-11`` (exists). convert applies its first code on the first edge
       after READY (exists).

Review of the corners and the drawn array
-----------------------------------------

The landing that closed the corners and drew the MSB array was read as a design review: the netlists of
the mirror and comparator, the noise, offset and sources benches, the finger merge, the pending list and
the README. The reviewer ran the noise bench with every device's contribution written out, a DC sweep of
the array with CALA and CALB forced, the offset bench at fast over 3 samples, the controller RTL against a
behavioural array with seeded decision noise, and the dac bench at corners and draws that CI does not use.
The figures in the last two columns come from hand runs of ``signoff sim`` made for the fix (schematic,
extracted MSB array where the bench uses it) unless a CI run is named.

.. list-table:: Review of the corners and the drawn array
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Item
     - Failing case
     - Severity
     - Status and fix
     - Covered by
   * - CN-1
     - The calibration is noise-limited. The latch tails turned on with the edge that opened the reset
       switch, so a decision integrated for a few ns, and sigma(delta), the noise on one step's result,
       was 0.24 to 0.46 LSB at 0.5 mA against a need of about 0.07 LSB.
     - high
     - Fixed. The comparator integrates for 15 ns between STROBE and a new LATCH input, and every MSB search
       phase ends in a walk of 32 final decisions whose mean is the phase's result. The noise bench gives
       sigma(delta) of those final decisions, 0.023 to 0.027 LSB at 2 mA and 0.059 to 0.068 LSB at 0.5 mA
       at tt, slow and fast; the offset and SUB searches' noise is not estimated (CN-9).
       The mirror gives 80 to 83% of it. A degenerated mirror lowered its share but raised the enable kick
       to 0.268 LSB at slow, 85 C, and was taken out again (design notes).
     - noise bench, project row ``calibration_noise`` (exists). Controller testbench, cases ``CN-1`` with
       seeded noise at 0.3, 0.5 and 0.7 code (exist). dac run at the product's count, ``make dac-product``
       (exists). Model over 40 seeds with noise (not built).
   * - CN-2
     - No row could see the noise, calibration_offset and offset_trim_range had no limits, and the README
       gave noiseless DNL figures without saying so.
     - high
     - Fixed. Rows with limits: ``calibration_noise`` (0.07 LSB), ``calibration_offset`` (20 uA),
       ``calibration_offset_shift`` (15 uA), ``offset_trim_range`` (at least 25 uA), ``search_window``
       (at least 1 code) and ``calibration_level`` (0.03 LSB). The README gives the noise estimate beside the
       calibrated DNL.
     - The rows above (exist).
   * - CN-3
     - The comparator's sinks answered the common mode only, so the difference saw the open-loop input.
     - medium
     - Fixed. Each input gets a PMOS from its own gain node (the voltage-current feedback for the
       difference), and the input common mode goes through large sinks driven by a loop of its own. The
       differential input resistance is 541 to 1,856 ohm at 31 uA and 1.1 mA. resolve_ns is 16.3 to 18.5 ns
       from STROBE, 15 ns of it integration, and the worst phase margin 56.5 deg (slow, with both arrays
       on CALA and CALB; hand run).
     - comparator bench prints ``rin_diff_31u_ohm`` and ``rin_diff_1m1_ohm`` (exists). stability bench opens
       the difference and common-mode loops (exists).
   * - CN-4
     - The offset grew with the common mode, 23.5 uA sigma at 1.1 mA (fast), about 18 LSB at 3 sigma at
       2 mA against a window of +-16 LSB.
     - medium
     - Fixed. With the common mode in large sinks and the difference gain set at one level, the comparator
       alone had at most 4.4 uA over 3 samples at tt, slow and fast (runs made before the mirror's
       compensation capacitors). In the CI run of 23bc3ac, with them, mirror and comparator together give
       up to 17.6 uA over 3 samples at tt and the change from 31 uA to 1.1 mA up to -14.6 uA, against rows
       of 20 and 15 uA; the comparator alone gives at most 1.6 uA there. The mirror gives most of it
       (``comparator_mismatch`` on the pending list), and the least search window margin is 55 codes.
     - offset bench over 3 samples, rows ``calibration_offset`` and ``calibration_offset_shift`` (exist).
       dac prints ``window_margin``, row ``search_window`` (exists).
   * - CN-5
     - The CALA level budget of 0.2 V was no accuracy limit.
     - low
     - Fixed. The budget is the level's effect on delta. The cal_level bench holds the MSB 512 step's
       sources at the mirror's own level and at the output level: the shift is under 1e-5 LSB without
       mismatch and -0.0028 to +0.0044 LSB over 3 samples, both ranges, tt, slow and fast.
     - cal_level bench, row ``calibration_level`` (exists).
   * - CN-6
     - The controller waited 240 clocks against a start-up of up to 904 ns, and the comparator and offset
       benches took VBP from a stand-in diode.
     - medium
     - Fixed. WAIT_CLOCKS is 400 (2 us), and the benches' READY schedule follows it. The comparator,
       offset, offset_trim and stability benches take VBP from unasteer_bias. The startup bench gives
       808 ns at tt with the new comparator.
     - startup bench and row (exists). tests/test_parameters.py holds the benches' constants to the RTL
       (exists).
   * - CN-7
     - Each search ended on a whole code, so delta carried up to a code of quantisation: at sf, 0.5 mA the
       128 carry went from -0.012 LSB raw to -0.318 LSB calibrated.
     - medium
     - Fixed in the product. The walk's mean places each balance inside a code, the noise dithering it, and
       delta is rounded to the nearest code with halves to even. In the transistor benches, which are
       noiseless and run one decision per bit, the quantisation stays. The sf dac run at 0.5 mA now gives
       0.010 LSB (raw 0.011 LSB), because the new comparator's balance falls elsewhere in the code.
     - Controller testbench, case ``CN-1`` with 0.5 code of noise, mean error of the fractional estimate
       within 0.05 code (exists). ``make dac-crossed`` (exists). Model (not built).
   * - CN-8
     - At fs, 1.2 V, 27 C, 0.5 mA the 256 carry went from +0.099 LSB raw to -0.705 LSB calibrated, and the
       first attempt stopped on a time step too small.
     - high
     - Mended with the new comparator. A rerun of the old circuit reproduced 0.705 LSB, and its two attempts
       found MSB 256 results two codes apart, so near the balance the old comparator's decisions depended
       on the simulator's tolerance. The new one, reset in both its inputs and gain nodes and integrating
       for a fixed time, gives 0.145 LSB (raw 0.101 LSB) in one attempt. The old run's time-step stop was
       traced to node OUTP on the first drive edge of a slow code window. It is not mended, and the runs
       now start with a tighter charge tolerance (``time_step_stops`` on the pending list).
     - ``make dac-crossed`` at sf and fs in both ranges (exists, results in the README).
   * - CN-9
     - The noise estimate beside the calibrated DNL covers only the MSB steps' final decisions; the offset
       and SUB searches' noise, which reaches every correction, is not estimated.
     - low
     - The documents say so.
     - noise bench (exists); model with noise per decision (not built).
   * - CN-10
     - The stability bench loaded CALA with 0.5 pF, not the arrays' 0.95 pF; the mirror's input loop then
       had 43.1 deg at slow.
     - medium
     - Bench wires the arrays; 0.73 pF across XM1A: 62.0 deg.
     - stability bench, row ``mirror_input_stability`` (exist).
   * - CN-11
     - The corrections are held from READY and do not follow temperature, and the README did not say that
       the calibrated DNL holds only where the calibration ran.
     - low
     - The README says so: calibrate again after the temperature moves.
     - Not characterised (no run of a held calibration).

Of the smaller findings, the decks that set their own range (sources, noise, cal_level) print ``fs_ma``
first, so a hand run says which range it ran, and enable_kick takes the range from signoff alone. The
singular-matrix warning at xlsb.xs0.src2 came from the noise deck's operating point, and the rewritten
deck, which starts from a node hint, no longer prints it in its runs at tt, slow and fast. LVS still runs
on the drawn array before the finger merge, so the merged netlist is held to the extraction only by the
merge's own tests.
