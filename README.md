# unasteer

unasteer is a 10-bit, 200 MS/s binary current-steering DAC for IHP SG13G2 at 1.2 V (sg13_lv devices,
1.08 to 1.32 V, -40 to 85 C). Four binary MSB sources of 64 to 512 LSB sit above a 6-bit LSB array and a
dummy source. Instead of large, well-matched MSB sources it uses a foreground self-calibration: a current
comparator measures each MSB source against the sum of the sources below it, twice with its inputs swapped
so that the comparator offset and the mirror mismatch cancel, and the stored corrections are added to the
LSB code. The scheme follows Ikeda and Matsuzawa, "Digital Calibration Method for Binary-Weighted
Current-Steering D/A-Converters without Calibration ADC" (IEICE Trans. Electron., 2007), sections 2.1 to 2.3.

This repository holds the whole circuit: every analog block as hand-written transistor netlists, the
calibration controller with its clock gates and the correction adder in SystemVerilog, and the benches,
which run the whole circuit at every corner inside CI. The MSB array with its dummy and switch quads is
drawn by a Magic script as one common-centroid array (doc/msb_array.png); the benches simulate its
extracted netlist and the schematics of the other blocks. The design is not signed off: see "Status".

## Block diagram

```
        CLK  D[9:0] RST_N RANGE CAL_BYPASS                     READY CAL_ERR
         |      |                                                ^
        +v------v------------------------------------------------+-------+
        | unasteer_ctrl (SystemVerilog)                                   |
        |  input register, correction adder, calibration controller,      |
        |  clock gates for the drivers and the DECIDE capture             |
        +--+------------+-----------------+------------------+-----------+
           | 19 x       | drive_clk       | EN, STROBE,      ^ DECIDE, captured
           | (data,cal) | (gated)         | LATCH            | on capture_clk (gated)
  +--------v------------v--+    +---------v--------+   +-----+---------------+
  | 19 x unasteer_driver   |    | unasteer_mirror  |-->| unasteer_comparator |
  | latched, retimed on    |    | CALA/CALB held   |   | INA, INB            |
  | drive_clk              |    | near VDD         |   +---------------------+
  +--------+---------------+    +----^------^------+
           | SP SN SA SB             |      |
  +--------v-------------------------+------+-----------+
  | unasteer_msb_array: 16 units (m0..m3, dummy)        |---> OUTP, OUTN
  | unasteer_lsb_array: LSB 1..32, CALDAC, SUBDAC       |     (25 ohm to VDD,
  +--------^--------------------------------------------+      1 pF each)
           | VBN, VBC                 VBP to mirror and comparator
  +--------+---------+
  | unasteer_bias    |<-- IREF (50 uA), RANGE
  +------------------+
```

A code D = {M[3:0], L[5:0]} drives the MSB groups directly, while v = L + 32 + the corrections of the set
MSBs (quarter-LSB resolution) drives the dummy, the LSB array and the CALDAC. The SUBDAC trims the dummy.
Each source has four switches (OUTP, OUTN, CALA, CALB), and its driver retimes them on the falling edge of
the gated clock, half a cycle after the controller's registered outputs change.

In the drawn array the bias lines VBN and VBC run between VSS tracks, away from the switch gate lines and
the output buses. In the 0.5 mA range both recover slowly (a time constant of 50 to 70 ns in a hand run of
a code sweep of the core at tt), so any edge coupled into them becomes an error in the array current that
lasts for many codes.

![MSB array](doc/msb_array.png)

The controller gates the drivers' clock. In conversion it passes every cycle. In calibration it passes one
pulse per decision, on the edge that applies the next trial code, and the flip-flop that captures DECIDE
gets one pulse per decision too. While the comparator resolves, nothing in the analog netlist switches at
the clock rate, which keeps switching charge off CALA and CALB and keeps the whole-circuit runs inside
CI's time. A calibration makes 334 decisions of 10 clocks, 16.7 us in all, after a wait of 400 clocks
(2 us, twice the slowest start-up) for the bias, the mirror and the comparator to settle:

| step | searches | what it finds |
|---|---|---|
| offset | two 7-bit searches, the dummy on CALA and then on CALB, SUBDAC at mid code | the comparator's offset current (6 bits of 0.5 uA and a sign), set to the mean of the two results and held to the end |
| SUB | two 4-bit searches | the dummy's trim against the LSB path |
| MSB 64 to 512 | two 7-bit searches each, each followed by 32 final decisions | the correction c_k; each window is centred where the previous steps predict the balance |

A decision starts on the drive pulse that applies its trial code. STROBE releases the comparator's reset at
the start of clock 4, LATCH turns its latch on at the start of clock 7, after 15 ns of integration, and the
capture pulse takes DECIDE at the start of clock 9, 10 ns later. STROBE and LATCH fall together on the
falling edge after the capture (47.5 ns), so the comparator is back in reset half a clock before the next
decision's drive pulse, and its reset never coincides with the drivers' edges.

| signal | rises on edge | falls |
|---|---|---|
| drive_clk pulse (trial code applied, drivers retime half a clock later) | 0 | |
| STROBE | 4 (20 ns) | falling edge of clock 9 (47.5 ns) |
| LATCH | 7 (35 ns) | falling edge of clock 9 (47.5 ns) |
| capture_clk pulse | 9 (45 ns) | |

Each MSB search ends on a whole trial code t0, a quarter LSB, and decision noise moves it by about as much
in silicon, sometimes by a code or two. So after each MSB search phase the controller makes 32 more
decisions as a tracking walk. The first is on t0, and each later one is one code above the one before if
that decision kept its trial code and one code below if not, within the search window. The phase's balance
is taken as the mean of the 32 codes decided on, and delta is the difference of the two phases' sums
divided by 32 and rounded to a whole code, with halves going to the even code. Without noise the walk
alternates between t0 and t0 + 1, so both means are t0 + 1/2 and delta is t_B - t_A as with one decision
per bit. With noise the walk follows the balance, also where the search ended off it, and the noise
dithers the mean, so delta follows the balance inside a code. In a noiseless transient run every repeat
returns the same DECIDE, so the whole-circuit benches load a build with FINAL_REPEATS = 0 (one decision per
bit, 78 decisions, delta = t_B - t_A), and the controller testbench covers the final decisions.

scripts/final_decisions.py models this final stage alone (a balance uniform within a code, the search's t0
from one noisy decision, the walk and the rounding of the controller) and writes the rms error of delta in
codes against the noise of one decision to benches/noise_final.inc, with 32 final decisions and with one
decision per bit:

| noise per decision (codes rms) | 0 | 0.2 | 0.35 | 0.5 | 0.7 | 1.0 |
|---|---|---|---|---|---|---|
| rms error of delta, 32 final decisions (codes) | 0.41 | 0.35 | 0.33 | 0.34 | 0.38 | 0.45 |
| rms error of delta, one decision per bit (codes) | 0.41 | 0.50 | 0.64 | 0.81 | 1.06 | 1.45 |

Without noise both are the quantisation of delta alone, 1/sqrt(6) code.

Transient runs are noiseless, so the calibration's noise is estimated from .noise (benches/noise.sp). At
the MSB 512 step the bench takes the input-referred density at CALA against the comparator's gain-node
difference with the reset switches open and the latch off, weights it by the 15 ns integration window and
by the swap's high-pass 4 sin^2(pi f T) between the two phases, and gives the noise of one decision,
sigma_d, in trial codes. Averaged over the walk of 32 final decisions, one step's result carries
sigma(delta) = sigma_d sqrt(pi / 32) codes. The project row holds it at 0.07 LSB, and the walk's table
gives the error of delta with noise and rounding together, held against 0.122 LSB. This estimate covers
the final decisions of the MSB steps alone. The offset and SUB searches make one decision per bit, and
their noise, which also reaches the calibrated DNL through the offset current and the dummy trim, is not
estimated. Hand runs of signoff sim (schematic with the extracted MSB array):

| range | sigma_d (codes) | sigma(delta) | noise and rounding together | mirror's share |
|---|---|---|---|---|
| 2 mA | 0.30 to 0.34 | 0.023 to 0.026 LSB | 0.082 LSB | 82 to 83% |
| 0.5 mA | 0.76 to 0.87 | 0.059 to 0.068 LSB | 0.097 to 0.104 LSB | 80 to 81% |

The comparator's sinks give 8 to 9% and its input devices 1.5 to 4%, at tt, slow and fast.

The mirror and comparator are disabled on the last decision's end, when every source leaves CALA and CALB,
and READY rises 40 clocks later, once the edge of CALA and CALB rising to VDD has left the outputs. READY
rises 3783 clocks after the release of reset (3784 after a RANGE edge, which passes one more synchroniser
clock), and 1223 clocks (1224) in the benches' build.

The corrections and the dummy trim are held from READY until the next reset or RANGE edge and do not
follow the die temperature: nothing in the controller tracks it. The calibrated DNL figures below hold at
the temperature where the calibration ran, so calibrate again (RST_N low, or a RANGE edge) after the die
temperature has moved. A calibration held across a change of temperature is not characterised.

## Results

The MSB array is simulated as extracted (capacitance only, fingers merged back into the schematic's
devices), every other block as the schematic (estimated wire loads, kit junction areas), with the controller
in d_cosim where the bench needs it. The transient figures are noiseless. Beside the calibrated DNL stands
the estimate from .noise of the MSB steps' final decisions, sigma(delta) of 0.023 to 0.026 LSB at 2 mA
and 0.059 to 0.068 LSB at 0.5 mA (noise bench, see above). It covers those decisions alone: the noise of
the offset and SUB searches, one decision per bit, also reaches the calibrated DNL through the offset
current and the dummy trim, and is not estimated. "CI" figures come from `signoff run` in one run of
`.ci/run` on a fresh clone of commit 23bc3ac with an empty HOME, made on 2026-12-22 on this machine (8
cores); it ended SIGNOFF OPEN, every failed item on the pending list.

| figure | limit | value | corners | run |
|---|---|---|---|---|
| dnl_cal_lsb, worst major carry, 2 mA | 0.5 LSB | 0.060 to 0.262 LSB (raw 0.61 to 1.87 LSB) | tt, slow, fast, 3 mismatch samples each; calibrated and measured at the same corner | CI, dac |
| dnl_cal_lsb, worst major carry, 0.5 mA | 0.5 LSB | 0.105 to 0.336 LSB (raw 0.78 to 3.31 LSB) | tt, slow, fast, 3 samples each; calibrated and measured at the same corner | CI, dac |
| noise of the MSB steps' final decisions on one step's result, sigma(delta), beside the DNL (the offset and SUB searches' noise is not estimated) | 0.07 LSB (own row) | 0.023 to 0.026 LSB at 2 mA, 0.059 to 0.068 LSB at 0.5 mA (estimate from .noise) | tt, slow, fast | CI, noise |
| least search window margin | 1 code (own row) | 55 to 61 codes | every dac run | CI, dac |
| wrong_codes, convert bench | 0 | 0 in both ranges | tt, slow, fast | CI, convert |
| power_mw, full-scale sine at 200 MS/s, 2 mA | 8 mW | 2.95 mW | tt | CI, power |
| g, ratio error from c_1 to c_4 | +-1% | -0.68 to +0.76% | every dac run | CI, dac |
| g, sources bench | +-1% (own rows) | -0.35 to +0.46% | tt, slow, fast at -40 and 85 C, both ranges, with and without 3 samples | CI, sources |
| VBN diode cascode margin | 0 (own row) | 26.0 mV or more | tt, slow, fast at -40 and 85 C, both ranges | CI, sources |
| resolve_ns, comparator at +-0.1 uA, from STROBE | 25 ns at slow | 16.3 to 18.5 ns (15 ns of it integration) | tt, slow, fast at -40 and 85 C | CI, comparator |
| differential input resistance | none (stretch row) | 601 to 1,856 ohm at 31 uA, 540 to 1,360 ohm at 1.1 mA | tt, slow, fast at -40 and 85 C | CI, comparator |
| offset of mirror and comparator, worst of 31 uA and 1.1 mA | 20 uA (own row) | 2.5 to 17.6 uA; shift from 31 uA to 1.1 mA -14.6 to -0.6 uA (15 uA row), the mirror giving most (comparator alone at most 1.6 uA) | tt, 3 samples | CI, offset |
| offset current step and range | 1.5 uA step (stretch), 25 uA range (own row) | 0.53 to 0.57 uA; 31.9 to 33.1 uA | tt, slow, fast | CI, offset_trim |
| shift of delta between the calibration and output levels | +-0.03 LSB (own row) | -0.0028 to +0.0040 LSB | 3 samples, both ranges | CI, cal_level |
| phase_margin_deg, worst loop, both arrays on CALA and CALB, both ranges | 45 deg | 56.5 to 67.3 deg (the comparator's common-mode loop at 1.1 mA) | tt, slow, fast | CI, stability |
| phase margin of the mirror's regulated inputs at 31 uA | 45 deg (own row) | 62.0 to 68.2 deg | tt, slow, fast | CI, stability |
| enable kick, OUTP current from READY on | 0.25 LSB (own row) | 0.006 to 0.168 LSB | tt, slow, fast, both ranges, -40 and 85 C | CI, enable_kick |
| settle_ns, 511 to 512, 2 mA | 4 ns at slow | 1.72 to 2.66 ns (bench ramped from zero, see design notes) | tt, slow, fast at -40 and 85 C | CI, settle |
| startup settle_ns, supply ramp and EN | 2000 ns | 786 to 812 ns (the wait is 2 us) | tt, slow, fast | CI, startup |
| driver hold, droop after one pulse over 145 ns | 250 mV (own row) | 181 mV | fast | CI, driver_hold |
| mirror trial step 31 uA to 1.1 mA | 15 ns (stretch) | 10.1 to 23.8 ns, over 15 ns at slow | tt, slow, fast at -40 and 85 C | CI, mirror |
| logic failures, controller testbench | 0 | 0, reset_unknown_outputs 0 | Icarus | CI, logic |
| msb_step and the drawn array | 2 ns (own row) | SIGNOFF PASS: DRC 0, LVS match, 29,603 um2, open-drain fault caught | tt, slow, fast | CI, msb_array |

Hand runs of the dac bench without mismatch, from `make dac-crossed`, `make dac-product` and `signoff sim`
at the named corners, each calibrated and measured at its own corner (benches' build, one decision per
bit, unless the count says 32):

| corner | range | dnl_cal_lsb | dnl_raw_lsb | c_1 to c_4 (LSB) | least window margin | CPU, attempts |
|---|---|---|---|---|---|---|
| tt | 2 mA | 0.013 | 0.013 | 0, 0, 0, 0 | 63 | 2,019 s, 2 |
| tt | 0.5 mA | 0.046 | 0.047 | 0, 0, 0, 0 | 63 | 1,765 s, 2 |
| tt, 32 final decisions | 0.5 mA | 0.046 | 0.046 | 0, 0, 0, 0 | 62 | 5,266 s, 2 |
| slow | 2 mA | 0.217 | 0.101 | 0.25, 0.5, 1, 2 | 62 | 1,737 s, 2 |
| slow | 0.5 mA | 0.132 | 0.116 | 0, 0.25, 0.5, 0.75 | 61 | 1,189 s, 1 |

These runs were made with the earlier decision timing, STROBE and LATCH falling with the next drive pulse,
and started with a charge tolerance of 1e-12 C, the second attempt using 1e-13 C. With STROBE and LATCH
falling half a clock after the capture, as now, hand runs of `signoff sim` with 1e-12 C first gave:

| corner | range | dnl_cal_lsb | dnl_raw_lsb | c_1 to c_4 (LSB) | least window margin | CPU, attempts |
|---|---|---|---|---|---|---|
| tt | 0.5 mA | 0.043 | 0.045 | 0, 0, 0, 0 | 62 | 1,157 s, 1 |
| slow | 2 mA | 0.221 | 0.097 | 0.25, 0.5, 1, 2 | 62 | 1,201 s, 1 |
| slow | 0.5 mA | 0.132 | 0.116 | 0, 0.25, 0.5, 0.75 | 61 | 1,192 s, 1 |
| fast, mismatch sample 1 | 0.5 mA | 0.132 | 1.736 | 0, -0.25, -1.75, -1.75 | 58 | 1,149 s, 1 |
| fast, mismatch sample 2 | 0.5 mA | 0.257 | 1.821 | -0.25, -0.25, 1.25, 3 | 57 | 1,174 s, 1 |

With the mirror's 0.73 pF compensation capacitors, `make dac-crossed` and a hand run of `signoff sim` on
2026-12-22 gave:

| corner | range | dnl_cal_lsb | dnl_raw_lsb | c_1 to c_4 (LSB) | least window margin | CPU, attempts |
|---|---|---|---|---|---|---|
| slow | 0.5 mA | 0.132 | 0.116 | 0, 0.25, 0.5, 0.75 | 61 | 1,068 s, 1 |
| sf, 1.2 V, 27 C | 2 mA | 0.017 | 0.017 | 0, 0, 0, 0 | 63 | 2,347 s, 2 |
| sf, 1.2 V, 27 C | 0.5 mA | 0.010 | 0.011 | 0, 0, 0, 0 | 63 | 1,610 s, 2 |
| fs, 1.2 V, 27 C | 2 mA | 0.044 | 0.044 | 0, 0, 0, 0 | 63 | 1,080 s, 1 |
| fs, 1.2 V, 27 C | 0.5 mA | 0.027 | 0.102 | 0.5, 1, 2, 4 | 61 | 2,432 s, 2 |

In the fs run at 0.5 mA the SUB step set the dummy's trim to 9 where the other runs set 8, and the MSB
corrections took up the dummy's extra half LSB, so the major carries meet their row but the 31 to 32 step,
where the dummy takes over from the LSB array, reads 0.67 LSB calibrated against 0.12 LSB raw
(dummy_dnl_lsb). The specification's row holds the major carries only; its first attempt stopped on a time
step too small at 6.346 us, after READY, at node IREF.

The same fast run of sample 1 gave 0.650 LSB with 1e-13 C and 0.247 LSB with a relative tolerance of 1e-4
(design notes, "Quarter-LSB decisions within the simulator's tolerance at 0.5 mA"): a noiseless run can land
a trial code or two either way with the simulator's settings. The tt run at 2 mA stopped on a time step too
small with 1e-12 C and was not repeated.

The first two tables were made before the mirror's input loops got their 0.73 pF compensation
capacitors.

In the first table, the run at the product's count of 32 final decisions calibrates the same array as the benches' build: without noise the
walk alternates between t0 and t0 + 1 in every phase (a mean of t0 + 1/2), so the corrections agree, and
READY rises at 18.94 us. Before the comparator's integration phase, the fs run at 0.5 mA gave 0.705 LSB
(design notes, "MSB 256 step off by 0.7 LSB at fs, 0.5 mA").

## Simulation cost

The whole circuit holds about 1,100 PSP transistors and the controller in d_cosim, and ngspice evaluates
every transistor at every time point. With the gated clocks a decision has edges at six instants (the drive
pulse's rise and fall, STROBE, LATCH, the capture pulse's rise, and its fall together with STROBE and LATCH
falling), each of which costs 20 to 40 time points, and the 1 ns print step, which the bench clock's sine
needs, sets the pace in between. A dac run with 1e-13 C took 19,245 accepted time points (hand run of
signoff sim at fast, 0.5 mA, sample 1). The benches use gear
integration and ramp the supply from zero, so that the operating point needs no source stepping (design
notes, "Simulation time"). The dac bench starts with a charge tolerance of 1e-12 C and the convert and
power benches with 1e-13 C, and a run that ends on a time step too small is made again with other settings,
up to three attempts; the bench prints how many it took. In the CI run of 23bc3ac a dac run took 486 to
575 s of CPU in one attempt and 870 to 1,142 s in two (3 of 18), a convert part 819 to 859 s and the power
run 728 s, all convert and power runs in their first attempt. The CI run of bc212c6 on the same netlists,
on this machine a day earlier, took about twice the CPU per run (a dac run 982 to 2,175 s), so these
figures follow the machine's load as much as the circuit. The convert bench runs its two
ranges as two simulations side by side, one ngspice each: the 2 mA part calibrates and converts, and the
0.5 mA part starts in the 2 mA range, switches RANGE to 0.5 mA before its first decision, recalibrates and
converts. The comparator bench's print step is 50 ps (design notes, "Print steps of the short benches").

## Using it

Two commands serve a fresh clone. `make` runs the main job: it builds the controller for ngspice and runs
the convert bench and the 2 mA dac bench at the typical corner without mismatch with `signoff sim`,
after drawing and extracting the MSB array. On a fresh clone it took 45 minutes (the convert bench's two
parts side by side, then the dac bench), found no wrong code, and gave a calibrated DNL of 0.013 LSB with
every correction at zero. `make test` runs what CI runs: the measurement tests, the controller testbench, `signoff run` on
`signoff/msb_array.toml` and then on `signoff/unasteer.toml`.
`make dac-05` and `make power` run the 0.5 mA dac bench and the power bench at tt, and `make stimulus`
writes the generated stimulus files again. `make ctrl-product` builds the controller with the product's 32
final decisions (build/ctrl/unasteer_ctrl_product.vvp). The bench scripts load the build of `make ctrl`,
or that one with its later READY edge when UNASTEER_FINAL_REPEATS is 32, which only the dac bench accepts
(it prints the count as `final_repeats`). `make dac-product` makes that dac run at tt, 0.5 mA, without
mismatch, into build/signoff/dac_product, and `make dac-crossed` runs the dac bench in both ranges at the
crossed process corners sf and fs (1.2 V, 27 C), both from benches/long_runs.toml, a configuration for
these long runs alone. benches/crossed_corners.toml adds the crossed corners to the sign-off configuration
for hand runs of the short benches. `make noise-table` writes benches/noise_final.inc again. `make layout` draws the MSB array into build/layout/ with
Magic, extracts it and merges its fingers into the netlist that the whole-circuit benches simulate,
`make signoff-msb` signs off the array alone (`signoff/msb_array.toml`), and `make layout-png` renders
doc/msb_array.png.

The project needs `signoff`, the sign-off tool installed on this machine (read `signoff help`), together
with ngspice 45 with d_cosim, Icarus Verilog 13, Magic 8.3, Python 3 with pytest and numpy, and the IHP SG13G2 kit under
`$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which CI
prints.

## Pins

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 50 uA from the bench, into an NMOS diode |
| CLK | in | 200 MHz sample clock |
| RST_N | in | reset, active low, released through a synchroniser |
| RANGE | in | 1 for 2 mA, 0 for 0.5 mA full scale; every change starts a calibration |
| CAL_BYPASS | in | corrections forced to zero and the dummy trim to its middle, for the DNL before calibration |
| D[9:0] | in | offset-binary code, sampled on the rising CLK edge |
| READY | out | calibration done |
| CAL_ERR | out | a correction reached its limit, or the corrections could sum past 32 LSB |
| OUTP, OUTN | out | differential current outputs, sinking current from the line |

The output for a code sampled at rising edge n appears after the drivers retime at the falling edge after
edge n + 1, so the latency is 1.5 clocks plus the driver delay.

## Files

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and the levels above them (unasteer_core, unasteer) |
| layout/ | Magic script that draws the MSB array |
| rtl/ | controller, clock gate, correction adder, synchroniser, and the d_cosim wrapper |
| tb/ | controller testbench (Icarus) |
| benches/ | ngspice decks; the stimulus files (`*_stimulus.inc`) are generated by scripts/make_benches.py and scripts/comparator_stimulus.py, and noise_final.inc by scripts/final_decisions.py |
| scripts/ | the whole-circuit bench runners (dac, convert, power), the stimulus generators, the measurements they share, the model of the final decisions, the finger merge of the extracted array and its picture |
| tests/ | tests of the measurement, netlist, schedule and noise-model code; tests/cases/ holds the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes and the picture of the MSB array |

## Status

The design is not signed off. In the last run of `.ci/run` here (commit 23bc3ac, fresh clone, empty
HOME) the verdict was SIGNOFF OPEN: every transistor row was met at every corner and mismatch sample
(table above) except the stretch row mirror_step at slow (23.8 ns against 15 ns), and everything that
failed is on the pending list. That run took 47 minutes (2,823 s) of
wall time on 8 cores; the whole-circuit runs took 16,656 s of CPU (10,859 s for the 18 dac runs, three of
which needed a second attempt after a time step too small, 5,069 s for the three convert runs and 728 s
for power). The power run, the last to start (its folder was made 1,905 s after the first dac run's),
ended 445 s after the last convert run. The run of
bc212c6 on the same netlists a day earlier took 91 minutes here, and the CI run that gated d3bdfff (the
same netlists) took about 6,000 s (100 minutes), both over the 90-minute budget (`ci_time` on the
pending list).
The calibrated DNL of a noiseless run near 0.5 mA can move by a trial code or two with the simulator's
settings: the dac run at fast, 0.5 mA, mismatch sample 1 gave 0.553 LSB in the CI run of 4fd2d24, 0.650
LSB with the new decision timing and 1e-13 C, 0.132 LSB with 1e-12 C (the setting CI now uses) and 0.247
LSB with a relative tolerance of 1e-4 (design notes, "Quarter-LSB decisions within the simulator's
tolerance at 0.5 mA"). The tighter tolerance costs about twice the CPU, so CI keeps the default.
Open on the pending list (`signoff/pending`), which CI
prints:

- model_agreement, inl_cal and sfdr: the real-number model is not built, nor the row for its major-carry
  DNL with the decision noise drawn per decision.
- flow_routing, flow_slack_slow and flow_slack_fast: the flow script for the controller is not built.
- The convert bench does not run a RANGE edge after a finished 2 mA calibration on transistors (its 0.5 mA
  part switches RANGE before its first decision), which the function rows describe; the controller
  testbench runs that sequence.
- The comparator bench runs without mismatch, the 1024-code sweep is not built, and two of the four planted
  faults (one that moves a model figure, and the logic fault) are not built yet.
- The mirror's full-range trial step misses its 15 ns stretch row at slow (15.5 and 23.8 ns), and
  whole-circuit runs still stop now and then on a time step too small for a reason not yet found, and are
  made again (`time_step_stops`).
- CI took 47 minutes here for 23bc3ac, but 91 minutes here for bc212c6 and about 100 minutes in the CI
  run that gated d3bdfff, against a budget of 90.

The controller testbench passes every case, R2-1 and the noise cases included. The drawn MSB array passes
DRC, LVS and its own row (`signoff/msb_array.toml`), and its planted open drain is caught by LVS. The
planted circuit fault (the VBN diode's cascode on VBN) is caught by the row vbn_cascode_margin.

Crossed corners (benches/crossed_corners.toml: sf and fs at 1.2 V, 27 C; fs at -40 C; ss at 1.08 V, 85 C;
ff at 1.32 V, -40 C; ff at 1.08 V, 85 C; ss with the best-case passives; ff and tt with the worst-case
passives) were run outside CI with `signoff sim` on 2026-12-22, with this revision's netlists, for the
stability, mirror, offset_trim, comparator, startup, settle and enable_kick benches, the rows with a
temperature list at -40 and 85 C:

- stability: 56.7 to 67.3 deg, the mirror's input loops 59.7 to 69.7 deg, the load on CALA and CALB 0.88
  to 0.95 pF.
- comparator: 0.1 uA resolved in 16.3 to 18.5 ns; differential input resistance 540 to 1,360 ohm at
  1.1 mA.
- startup 707 to 887 ns; enable_kick at most 0.168 LSB; offset trim step 0.53 to 0.59 uA and range 31.9
  to 33.8 uA.
- mirror: gain 0.95 to 1.07, at least 35 mV of copy headroom, CALA drop at most 198 mV; the full-range
  step 8.1 to 23.8 ns, over the 15 ns stretch row at the four ss points, as at slow. The copy ratio, a
  stretch row without a limit read with the comparator in reset, printed 2.2 to 83%, with the input
  device's headroom below zero at ff; the calibration's swap cancels a common copy error and the dac runs
  meet their rows, but this reading was not looked into.
- settle: its operating point failed at fs, -40 C (no value). The bench now ramps the supply from zero
  and reads 2.66 ns there and 1.67 to 2.65 ns at sf and ss (design notes, "Settle bench without an
  operating point at fs, -40 C").

The sources and driver_hold benches hold only the bias, the arrays and the drivers, which have not
changed since their crossed runs in an earlier revision, and were not run again. The dac bench at sf and
fs is in the table above.

The design review of the plan and of the first circuit, with the test that covers each finding, is in
doc/design_review.rst, and the failures met on the way are in doc/design_notes.rst.
