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
     - Still open. The fix we intend is a selectable offset current in the comparator, held through both
       phases, with the SUB step repeated while a search ends at a rail, and CAL_ERR when no setting works.
     - Controller testbench case ``R2-1`` (exists, a listed miss).
   * - R2-2
     - Calibration noise at the MSB 512 step in the 0.5 mA range (about 0.15 LSB rms) is not in the DNL
       budget. With it, the 3-sigma DNL reaches 0.56 LSB. Transient runs are noiseless, so no row sees it.
     - medium
     - Not built yet. The budget must carry the noise from a .noise run at the MSB 512 step, the controller
       must average enough repeated searches per phase to keep the 3-sigma total under 0.5 LSB, and the
       model must report major-carry DNL with that noise.
     - Model and noise estimate (not built, on the pending list).
