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
              D[9:0] CLK RST_N RANGE CAL_BYPASS              READY CAL_ERR
                 |                                             ^
        +--------v---------------------------------------------+-------+
        | unasteer_ctrl (SystemVerilog)                                |
        |  input register, correction adder, calibration controller    |
        +--+----------------------+-------------------+----------------+
           | 19 x (data, cal)     | EN, STROBE        ^ DECIDE (kit flip-flop)
  +--------v--------+    +--------v---------+   +-----+---------------+
  | 19 x            |    | unasteer_mirror  |-->| unasteer_comparator |
  | unasteer_driver |    | CALA/CALB held   |   | INA, INB            |
  +--------+--------+    | near VDD         |   +---------------------+
           | SP SN SA SB +----^------^------+
  +--------v-----------------+----+------+--------------+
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
Each source has four switches (OUTP, OUTN, CALA, CALB), and its driver retimes them on the falling clock
edge, half a cycle after the controller's registered outputs change.

## Results

Every figure is from the schematic (estimated wire loads, kit junction areas), with the controller in
d_cosim where the bench needs it. "Session" runs were made with `signoff sim` on 2026-12-19 from the
netlists of this commit; CI figures come from `signoff run` in CI.

RESULTS_TABLE

## Simulation cost

SIM_COST

## Using it

Two commands set everything up on a fresh clone. `make` runs the main job: it builds the controller for
ngspice and runs the typical-corner conversion (convert bench) and the 2 mA dac bench, each for an hour or
more. `make test` runs what CI runs: the measurement tests, the controller testbench and `signoff run` on
`signoff/unasteer.toml`. `make long` adds the 0.5 mA dac run and the power run.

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
| rtl/ | controller, correction adder, synchroniser, and the d_cosim wrapper |
| tb/ | controller testbench (Icarus) |
| benches/ | ngspice decks; convert.sp and power.sp are generated by scripts/make_benches.py |
| scripts/ | dac bench, the convert bench's post-processing, and the measurements they share |
| tests/ | tests of the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |

## Status

STATUS
