# unasteer

unasteer is a 10-bit, 200 MS/s binary current-steering DAC for IHP SG13G2 at 1.2 V (sg13_lv devices,
1.08 to 1.32 V, -40 to 85 C). Four binary MSB sources of 64 to 512 LSB sit above a 6-bit LSB array and a
dummy source. Instead of large, well-matched MSB sources it uses a foreground self-calibration: a current
comparator measures each MSB source against the sum of the sources below it, twice with its inputs swapped
so that the comparator offset and the mirror mismatch cancel, and the stored corrections are added to the
LSB code. The scheme follows Ikeda and Matsuzawa, "Digital Calibration Method for Binary-Weighted
Current-Steering D/A-Converters without Calibration ADC" (IEICE Trans. Electron., 2007), sections 2.1 to 2.3.

This repository holds the first whole circuit: every analog block as hand-written transistor netlists, the
calibration controller and correction adder in SystemVerilog, and the benches. Nothing is drawn yet, so
every figure below comes from the schematic. The design is not signed off: see "Status".

## Block diagram

```
        CLK  D[9:0] RST_N RANGE CAL_BYPASS                     READY CAL_ERR
         |      |                                                ^
        +v------v------------------------------------------------+-------+
        | unasteer_ctrl (SystemVerilog)                                   |
        |  input register, correction adder, calibration controller,      |
        |  clock gates for the drivers and the DECIDE capture             |
        +--+------------+-----------------+------------------+-----------+
           | 19 x       | drive_clk       | EN, STROBE       ^ DECIDE, captured
           | (data,cal) | (gated)         |                  | on capture_clk (gated)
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

The controller gates the drivers' clock. In conversion it passes every cycle. In calibration it passes one
pulse per decision, on the edge that applies the next trial code, and the flip-flop that captures DECIDE
gets one pulse per decision too. While the comparator resolves, nothing in the analog netlist switches at
the clock rate, which keeps switching charge off CALA and CALB and keeps the whole-circuit runs inside
CI's time. A calibration makes 64 decisions of 10 clocks: two 4-bit searches for the dummy (SUB step) and
two 7-bit searches for each MSB, 3.2 us in all, after a wait of 240 clocks (1.2 us) for the bias, the
mirror and the comparator to settle. READY rises 885 clocks after the release of reset or a RANGE edge
(886 after a RANGE edge, which passes one more synchroniser clock).

## Results

Every figure is from the schematic (estimated wire loads, kit junction areas), with the controller in
d_cosim where the bench needs it. "Session" runs were made with `signoff sim` on 2026-12-19 from these
netlists; "CI" figures come from `signoff run` in a run of `.ci/run` on a fresh clone of this repository,
made on the same day on this machine.

| figure | limit | value | corners | run |
|---|---|---|---|---|
| settle_ns, 511 to 512 in the 2 mA range | 4 ns at slow | 0.94 to 2.82 ns (worst at slow, -40 C) | tt, slow, fast at -40 and 85 C | session and CI, settle bench |
| resolve_ns, comparator at +-0.1 uA, 31 uA and 1 mA common mode | 25 ns at slow | 4.6 to 6.5 ns | tt, slow, fast at -40 and 85 C | session and CI, comparator bench |
| resolve_05_ns, the same at +-0.05 uA (design target) | none | met at tt; one sign wrong at slow and fast | tt, slow, fast at -40 and 85 C | session, comparator bench |
| DECIDE at a rail for 0 and +-10 nA | at a rail | 0.54 to 0.66 V from mid-rail | tt, slow, fast at -40 and 85 C | session, comparator bench |
| startup settle_ns, supply ramp and EN | 2000 ns | 424 to 565 ns (EN alone 103 to 157 ns) | tt, slow, fast | session and CI, startup bench |
| logic failures, controller testbench | 0 | 1 of 55 cases (R2-1, a listed miss) | Icarus | session and CI, logic bench |
| logic reset_unknown_outputs | 0 | 0 | Icarus | session and CI, logic bench |
| dnl_cal_lsb, worst major carry, 2 mA | 0.5 LSB | 0.149 to 0.162 LSB (raw 0.574 to 0.821 LSB) with mismatch; 0.009 LSB (raw 0.007 LSB) without | tt, 3 mismatch samples and nominal | session, dac bench |
| dnl_cal_lsb, worst major carry, 0.5 mA | 0.5 LSB | 0.018 LSB (raw 0.005 LSB) | tt, no mismatch | session, dac bench |
| c_1 to c_4, 0.5 mA | +-16 LSB | -1.5, -3, -6, -12 LSB (dummy trim s = 5) | tt, no mismatch | session, dac bench |
| c_1 to c_4, 2 mA | +-16 LSB | within -3.75 to +3.75 LSB with mismatch; all 0 without (s = 8) | tt, 3 mismatch samples and nominal | session, dac bench |
| g, MSB unit to LSB array | +-1% | +2.34% at 0.5 mA (no mismatch); 0 at 2 mA (no mismatch), -0.73 to +0.78% with mismatch | tt | session, dac bench |
| LSB array 32 carry | 0.1 LSB sigma at 0.5 mA | 0.018 LSB at both ranges (no mismatch); -0.015 to 0.089 LSB at 2 mA (mismatch) | tt | session, dac bench |
| source and cascode margin above Vdsat, full scale | 50 mV at slow | 118 to 122 and 134 to 135 mV at 2 mA; 104 and 327 mV at 0.5 mA | tt | session, dac bench |
| CALA and CALB below the OUTN level in the MSB 512 step (lowest sample) | 0.2 V | 0.27 to 0.29 V and 0.20 to 0.22 V at 2 mA; 0.17 V at 0.5 mA | tt | session, dac bench |
| DECIDE settled before its capture | positive | 19.5 to 21.2 ns at 2 mA; 18.8 ns at 0.5 mA | tt | session, dac bench (see below) |
| power_mw, full-scale sine at 200 MS/s, 2 mA | 8 mW | 2.95 mW | tt | session, power bench |
| wrong_codes (convert bench) | 0 | not measured: the run had passed its first calibration but not ended when this page was written | tt | session, convert bench |

The DECIDE margins above were computed again from each run's DECIDE record after a fault in the measure was
found and fixed (it had taken the first clock edge after the strobe as the capture edge). The raw DNL at the
major carries stays small without mismatch, because the dummy that completes the LSB path is an MSB unit
itself, so a common ratio error between MSB units and the LSB array shows only where v crosses 64. In the
2 mA range without mismatch every correction came out zero, in the dac run and in the power run alike, so
the systematic ratio error there is below a quarter LSB at MSB 512.

## Simulation cost

The whole circuit holds about 1,040 PSP transistors (270 of them in 60 kit cells) and the controller in
d_cosim. Most of the CPU time goes into evaluating the transistors, and every clock edge costs tens of
time points, because both clock edges move the logic and the drivers. A 36 ns run of the whole circuit
around the release of reset, with the first driver design (38 transistors a driver), took 0.89 s of CPU
per simulated ns. The present driver (26 transistors) cut the load time of the settle bench by about a
third. The first whole dac runs at tt (4.7 us of transient each) took 5,352 s of CPU
(0.5 mA, no mismatch), 6,283 s (2 mA, no mismatch) and 5,684 to 5,955 s (2 mA, three mismatch samples),
which is 1,159 to 1,361 s per simulated us, against the 40 to 260 s that the plan assumed. The power run (4.4 us) took 6,523 s. The
convert run (9 us) costs about twice a dac run.

CI cannot afford that. A run of `.ci/run` on a fresh clone of this repository (before the whole-circuit
figures above were added) took 1026 s (17 minutes) of wall time on 8
cores, while seven long runs shared the machine, and most of it went into the 22 whole-circuit runs that
stop at their time-out. The sign-off configuration runs the dac, convert and power benches at every corner
and sample that the locked rows ask for (18, 3 and 1 runs), so CI gives each run 4 minutes and lists the
rows as open. `make` and `make long` run the same benches from a copy of the configuration with 40 times
the time-out.

## Using it

Two commands serve a fresh clone. `make` runs the main job: it builds the controller for ngspice and runs
the convert bench and the 2 mA dac bench at the typical corner without mismatch (hand runs of
`signoff sim`, about 25 and 10 minutes of CPU). `make test` runs what CI runs: the measurement tests, the
controller testbench and `signoff run` on `signoff/unasteer.toml`, which takes about an hour on 8 cores.
`make dac-05` and `make power` run the 0.5 mA dac bench and the power bench at tt, and `make stimulus`
writes the generated stimulus files again.

The project needs `signoff`, the sign-off tool installed on this machine (read `signoff help`), together
with ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with pytest, and the IHP SG13G2 kit under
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
| rtl/ | controller, clock gate, correction adder, synchroniser, and the d_cosim wrapper |
| tb/ | controller testbench (Icarus) |
| benches/ | ngspice decks; the stimulus files (`*_stimulus.inc`) are generated by scripts/make_benches.py and scripts/comparator_stimulus.py |
| scripts/ | the whole-circuit bench runners (dac, convert, power), the stimulus generators and the measurements they share |
| tests/ | tests of the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |

## Status

The verdict of `signoff run` is `SIGNOFF OPEN`. Met on the schematic at every corner: settle,
comparator_resolve and startup; met in Icarus: logic_reset. Open, each with its reason in
`signoff/pending`:

- dnl_cal_2ma, dnl_cal_05ma, function_tt, function and power: their whole-circuit runs need 90 minutes to
  several hours of CPU each and stop at CI's time-out. The session runs at tt met dnl_cal in both ranges
  and power; slow, fast, most mismatch samples and the convert run are not done, and nothing is drawn, so
  the extracted MSB array is missing too.
- model_agreement, inl_cal and sfdr: the real-number model is not built.
- stability: the loop-breaking bench is not built.
- logic_bench: the controller testbench holds one listed miss, case R2-1 of the second review (the SUB step
  clips when dummy error and offset together pass the SUBDAC span).
- flow_routing, flow_slack_slow and flow_slack_fast: the flow script for the controller is not built.
- The drawn MSB array, the real-number model, the noise budget, the SUB-step offset trim, the full
  1024-code sweep and the four planted faults are not built yet.

The design review of the plan, with the test that covers each finding, is in doc/design_review.rst, and the
failures met on the way are in doc/design_notes.rst. Two budgets of the plan are missed on the schematic:
the ratio error g is 2.3% in the 0.5 mA range (budget 1%), and CALA dips 0.27 to 0.29 V below the OUTN
level during the MSB 512 step in the 2 mA range (budget 0.2 V). The controller waits 64 clocks (320 ns) after EN
before the SUB step, which covers twice the longest EN start-up of the startup bench (157 ns at the fast
corner).
