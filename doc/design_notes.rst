Design notes
============

Each failure met while building the first circuit, with its cause and what was done. Figures come from
hand runs of the block decks at the corner named, on the schematic. Open items are also on the pending list.

Bias and arrays
---------------

Range mirror 7% high
   In weak inversion the 2.5 um NMOS range mirror changed its current with drain voltage (0.42 V at the
   input, 0.54 V at the outputs). The mirror length was raised to 6 um, which leaves 2.5%. A cascode on the
   range mirror is the next step.

Ratio error g of 5.5 to 7.5% in the 0.5 mA range
   The single-device MSB unit gains current with drain voltage (DIBL), while the four series fingers of an
   LSB source barely do. A sweep of VBC moved g by 1 to 2.5% per 100 mV and could not bring it under 1.35%.
   The VBC branch current now drops to about 40% in the 0.5 mA range, which gives g of 1.6 to 3.5% in that
   range (0.8% at tt in the 2 mA range, 1.4% at fast). The budget is +-1%, and at the fast corner in the
   0.5 mA range the MSB 512 correction (-512 g) passed the +-16 LSB limit. Fixed by the replica VBC below.

Triode VBC reference rose with temperature
   The triode reference drop rose from 0.27 V at -40 C to 0.42 V at 85 C with mobility, which pushed the
   cascodes into triode at slow, 85 C (-44 and -50 mV) and moved g with temperature. VBC now comes from a
   replica of the array cascode (2u/0.3u at 7.8 uA) on an 18 kohm poly resistor in series with a triode
   finger at VBN. The finger follows the sources' Vdsat over temperature, not the threshold, so the source
   drain voltage barely moves between corners. 16 kohm more, shorted by a RANGE switch in the 2 mA range,
   sets it just above Vdsat in the 0.5 mA range, where the MSB unit and the LSB stacks ratio best. The LSB
   stacks got cascodes and switches at twice the MSB density, so the top finger of each stack stays out of
   triode, and their fingers are 10 nm longer than the MSB's, which moved the 0.5 mA range about 0.2% more
   than the 2 mA range and balanced the two. g is now -0.41 to +0.35% without mismatch and -0.50 to +0.75%
   with 3 samples, at tt, slow and fast, -40 and 85 C, both ranges (signoff sim of sources, schematic).

Headroom at slow, 85 C
   With the replica VBC the MSB unit's source and cascode margins at slow, 85 C, 2 mA still added up to
   only about 70 mV (41 and 33 mV, LSB 43 and 24 mV), whatever VBC was. The MSB switches went from 24u
   to 48u, each finger 8 um: 48u in twelve 4 um fingers gave 14 mV less, because narrow fingers have a
   higher threshold. The LSB switches are at twice their density, and below 2 LSB the switches and
   cascodes are wider still, because the smallest sources lost up to 17 mV with mismatch. The VBC
   replica runs four fingers at four times the current, since one finger's mismatch moved VBC by up to
   10 mV and with it the split between source and cascode. Lengthening the reference resistor also
   raised VBC in the 0.5 mA range and g to +0.93%, so the range resistor was shortened to keep the total
   there. Source and cascode margins at slow, 2 mA are now at least 62 mV at 85 C and 95 mV at -40 C
   (sources bench on the extracted array, signoff sim).

Start-up of the replica VBC took 833 ns at fast
   With the triode finger's gate on VBN, VBC and the VBN diode's drain formed a positive loop. The finger
   got its own diode (VBR), which broke the loop: startup settled in 571 ns at fast (signoff sim of startup,
   schematic).

VBN diode cascode in triode at the fast corner, 0.5 mA
   VBN is only 0.31 V there, below the cascode's source plus its Vdsat, so the unit current reads 10 to 17%
   high. The cascode's drain now sits a level shift above VBN (25 kohm carrying one finger's current, sunk
   by a diode finger: 0.2 V at 2 mA, 0.05 V at 0.5 mA), and its margin is at least 19 mV over every corner
   and sample (-129 mV before). A narrower diode cascode was tried first; it pulled the diode drain low,
   which fed back through VBC, and the bias settled with VBC at 0.1 V.

Sources bench spent its time in the operating point
   Built on the analog core, the sources bench cost 66 s per run, all of it in source stepping. It is now a
   DC deck with the switch gates at the rails, where the drivers hold them, and runs in about 4 s.

Switch drivers
--------------

Edges into MSB 512 too slow
   Two PMOS in series and a weak output stage drove 0.55 pF of switch gates in about 240 ps. The enable and
   data PMOS were widened, which gave 134 to 181 ps at tt.

SP and SN could both be off on one edge
   D and its inverse are skewed, so one of the two transitions broke before it made, which collapses the
   switch common source. An interlock NMOS in the pull-down of SN (and SB), gated by SP (SA), makes both
   transitions cross at 0.87 to 0.99 V.

Master node held by charge in calibration
   With the gated clock a driver's CLK stays high for 45 ns between decisions, and the master's output
   (DMB) is then held by charge alone, so it was checked before adding a keeper. The driver hold bench
   writes the MSB 512 driver and a size 0.1 driver with one pulse and holds them for 145 ns, loaded by
   their switch quads. The held node of the MSB 512 driver is kicked 0.15 to 0.18 V toward the other rail
   at the retiming edge, because the slave's inner node (DS1 or DS2) follows DQ and couples into it through
   the wide slave gate. After the kick, leakage moves it by at most 5 mV at fast, 85 C (22 mV at slow,
   where the kick is still settling), and SP, SN, SA and SB stay within 8 mV of their rails at every
   corner (signoff sim of driver_hold at tt, slow and fast, schematic). No keeper was added.

Calibration mirror and comparator
---------------------------------

Common-mode loop oscillation at 1 mA
   An integrating common-mode feedback node in series with the saturating input loop made two integrators
   and a 25 ns oscillation. The loop was replaced by a diode and a cross-coupled pair that take the common
   mode directly.

Every decision at 1 mA went one way
   On release only one side of the output stage moved, and its gate-drain capacitance kicked one input by
   about 1 mV, more than the signal. Both output nodes are now pulled up in reset, so the kick is common.

Copy ratio drift of about 1%
   The sense-bias sinks changed current with drain voltage. Longer sinks (2 um) leave -0.4 to -1% over
   20 uA to 1.1 mA.

Copy cascode regulation
   A common-gate sense device held the copy drain 14 to 18 mV off the CALA level, with ratio errors up to
   23%. A small two-stage amplifier per side now holds it within 1 mV.

Reset switch too weak at the slow corner
   A switch between INA and INB, near mid supply at 1.08 V and -40 C, left the inputs 0.2 V apart. The reset
   now opens the ground of the cross-coupled pair instead.

Decisions at 1 mA followed the previous one
   After a step of the routed currents the first mirror's input loop had not settled when the strobe rose:
   the two sides still differed by about 1 mV 14 ns after a 31 uA step, a few uA of error against a 0.1 uA
   signal. The mirror now runs its sense devices at 100 uA, its input and copy devices near saturation
   (200u/0.3u), and plain cascodes on the copies, biased from their own reference. Before each strobe the
   two copies then differ with the sign of the input at 1 mA of common mode.

Mirror ratio error above the 1% aim (first mirror)
   A DC hand run of the first mirror with INA and INB held at 0.5 V gives a copy ratio error of -1.6% at
   1.06 mA and -5.7% at 31 uA (tt; slow and fast within 0.3% of these), about 1.6% plus a constant 1.3 uA.
   Both sides carry the same error, so the two-phase swap removes it from delta, but with mismatch the
   difference between the sides becomes the offset o of the SUB step (second review, R2-1). CALA and CALB
   sit 110 to 137 mV below VDD over the same currents and corners.

Comparator threshold off zero at 1 mA
   With the settled mirror the decisions became consistent, but the threshold sat below zero at 1 mA,
   because the 2:1 output stage kicks INA and INB unequally on release. A small extra load on INB balances
   it. Hand runs that swept the input difference at 1 mA put the threshold between -0.3 and -1 uA with no
   extra load, between -0.1 and -0.3 uA with 0.2 fF, and above +0.1 uA at the fast corner with 0.4 fF. With 0.36 fF the comparator bench resolves +-0.1 uA at every corner and temperature, at 1 mA
   and at 31 uA (signoff sim of the comparator bench). At 0.05 uA one sign is still wrong at the slow and fast
   corners, so the design target of 0.05 uA is not met. The offset that is left is cancelled by the
   two-phase swap in calibration, and with mismatch the comparator's real offset will be set by the devices.

CALA dips past its budget in the 2 mA range (open)
   In the whole-circuit dac runs the lowest sample of CALA during the MSB 512 step lies 0.27 to 0.29 V
   below the OUTN level at full scale (CALB 0.20 to 0.21 V, 0.17 V in the 0.5 mA range), against 0.2 V in
   the budget. The DC level is about 0.13 V down, so the dips come from the trial steps, while the input
   loop catches up. Calibration still converged in those runs.

Copies out of saturation above about 300 uA
   The copy cascode gate came from a 10 uA replica at a sixth of the copy's current density, so at 1.06 mA
   the copy drain sat above CALA and the copy device had 50 to 60 mV across it. The copy ratio fell to
   0.54 to 0.58 and the small-signal copy gain to 0.15 (design review of the first circuit, CR-2). A replica
   at the copy's own density at 1.1 mA was tried first. It keeps the copies saturated, but at 31 uA it
   leaves the copy drain about 0.4 V below CALA, and the short copy device then gives 80% more current
   (mirror bench, tt). The cascode gate is now servoed per side. A device equal to the sense device (XMGA,
   gate on VB) takes 100 uA from the copy drain only when that drain sits at the CALA level, and an NMOS
   mirror against a 100 uA PMOS source drives the cascode gate, with a 0.6 pF MIM capacitor as the
   dominant pole.

The copy carried the sense current
   The input device feeds the 100 uA of the sense device as well as the routed current, and its copy passed
   all of it to the comparator, so the copy ratio was 4.7 at 31 uA (mirror bench, tt). In the servo the
   sense replica XMGA now takes the same 100 uA back from the copy drain.

Servo reference 40% low
   The 100 uA source of the servo first sat behind an enable switch (4u/0.13u) that dropped 38 mV, and a
   single 20u/1u device does not give ten times the 2u/1u VBP unit. The copy drain then settled 40 to 60 mV
   below CALA. The source is now ten VBP units (m=10) straight from VDD, and the cascode gate is held at
   VDD by XMZA when EN is low, so the source carries no current then.

Input device in triode at 1.2 mA
   With the copy drain at the CALA level both devices see the CALA drop, about 0.12 V, while a 200u/0.3u
   device needs 0.23 to 0.26 V to saturate at 1.2 mA. The input and copy devices are now 800u/0.3u, and
   XMRT is longer (1.7 um), which sets CALA 0.13 to 0.19 V below VDD. A longer sense device (1 um) was
   tried to cut its drain-voltage error and moved CALA to 50 to 85 mV below VDD, so it was put back.

Copy out of saturation at slow, 85 C
   With XMGA equal to the sense device, DA rose up to 46 mV above CALA at 1.1 mA at slow, 85 C (copy
   margin -25 mV), because the sense device XMFA sees a falling drain while XMGA's drain is fixed, and
   CALA sat 206 mV below VDD at tt, 85 C. XMGA and XMGB are now three times as wide as the sense device,
   which puts DA 15 to 160 mV below CALA, and XMRT is 1.6 um long.

Servo phase margin at low current (open)
   The 0.6 pF on ZA is meant to be the servo's dominant pole. At 31 uA, though, the cascode carries little
   current while DA carries the drains of XM2A and XMGA, so the DA pole may come close to the servo's
   crossover. The stability bench must include the servo at 31 uA as well as at 1.1 mA.

Mirror figures after the repair
   Hand runs of the mirror bench (signoff sim, schematic, 31 uA to 1.1 mA, comparator in reset). The step
   is 31 uA to 1.1 mA and back with 1 uA between the sides, and settles once the difference of the copies
   stays within 0.1 uA.

   ============  ===========  =========  ====================  ==============  ===============
   corner        ratio error  copy gain  copy saturation (mV)  CALA drop (mV)  step (ns)
   ============  ===========  =========  ====================  ==============  ===============
   tt, -40 C     43.8%        1.05       +90                   122 to 128      5.7 up, 9.2 down
   tt, 85 C      37.2%        1.02       +120                  155 to 192      6.7 up, 10.5 down
   slow, -40 C   3.6%         1.00       +62                   143 to 148      5.8 up, 9.7 down
   slow, 85 C    2.8%         0.94       +31                   165 to 185      7.1 up, 11.8 down
   fast, -40 C   83.1%        1.07       +91                   111 to 117      5.6 up, 8.8 down
   fast, 85 C    78.3%        1.05       +126                  121 to 165      5.9 up, 7.3 down
   ============  ===========  =========  ====================  ==============  ===============

   The ratio error is largest at 31 uA and shared by both sides. It comes from the 100 uA servo reference
   against the sense sink, and the copy now also runs at a larger drain voltage than the input device. The
   input devices XM1A and XM1B leave saturation at the fast corner above about 0.6 mA (-13 to -15 mV at
   1.1 mA), which the copy gain does not show.

Input-referred offset over 3 mismatch samples (open)
   The offset bench gives at most 12.2 uA at tt, 7.1 uA at slow and 19.8 uA at fast at 1.1 mA (6.2, 3.6 and
   10.1 LSB of the 2 mA range), and 0.7 to 3.0 uA at 31 uA, hand runs with 3 samples on the schematic.
   The fast corner is still above 8 LSB. Longer comparator loads (40u/0.5u, 80u/0.5u and 80u/1u) did not
   lower it in the same three samples at tt, so the load is no longer the main term, and XMDA and XMDB keep
   their size. The servo references (XMHA, XMNA, XMMA, XMGA) are the next suspects.

Comparator too slow at 31 uA
   Once the servo took the sense current back from the copies, INA and INB carried only the routed
   current. At 31 uA the latch still resolved in a few ns, but the output devices XMOA and XMOB were barely
   on, so DECIDE needed 13 to 25 ns (slow, -40 C and 85 C), and the +0.1 uA and +0.05 uA cases were still
   at mid rail at the capture. Each input now gets 100 uA from ten VBP units, switched off with EN.

Threshold trim removed
   The 0.36 fF trim on INB no longer matched the new input capacitance, and the -0.05 uA case at 1 mA went
   the wrong way at -40 C. The output devices now drive OA and OB through cascodes with their gates on EN,
   so the unequal swings of the 2:1 stage no longer reach INA and INB, and the trim is gone. With the
   trim kept, the +0.05 uA case failed instead, which shows that the kick was the cause.

Comparator figures after the repair
   Hand runs of the comparator bench (signoff sim, schematic). Every case is right at every corner,
   including the 0.05 uA cases and the ties, which end at DECIDE = 0.

   ============  ==========  =============  ===================
   corner        resolve_ns  resolve_05_ns  current at 31 uA
   ============  ==========  =============  ===================
   tt, -40 C     5.9         6.2            987 uA
   tt, 85 C      7.6         8.2            988 uA
   slow, -40 C   8.5         8.7            943 uA
   slow, 85 C    8.2         9.2            945 uA
   fast, -40 C   5.4         5.8            1021 uA
   fast, 85 C    7.3         7.8            1021 uA
   ============  ==========  =============  ===================

   The current is that of mirror and comparator together. With EN low it is at most 1.3 uA (fast, 85 C).

Comparator rebuilt with a common-gate input
   The threshold of the first comparator was set by 0.36 fF on INB, and it had no common-mode loop. The
   new one feeds each input into a common-gate NMOS at 100 uA whose drain drives large sinks on the input,
   each split in two halves gated by both drains, so the sinks see only the common mode. That is the
   voltage-current feedback and the common-mode feedback at once. On the way there:

   - A flipped voltage follower and a regulated common-gate input had 7 to 23 deg of loop margin at
     1.1 mA, because the sink's gm is large against the gate node's capacitance, and a PMOS common-gate
     input does not fit above the NMOS load in 1.08 V. 150 fF from each drain to its input gives one
     dominant pole and 80 to 118 deg.
   - A PMOS-only latch failed the 1 mA decisions at slow, where the gain nodes sit at 0.64 V, and an
     NMOS-only pair starves at 0.27 V (fast, 31 uA). Both pairs are used, each with its own tail.
   - An NMOS switch alone between the gain nodes barely conducts at 0.7 V, and decisions repeated the
     previous one. It is a transmission gate now.
   - With EN low the block drew 47 uA through the PMOS latch head; the head has an EN switch in series
     and parks low.
   - At 85 C the sinks went into triode at slow and took the difference current. The common-gate bias
     went up to 100 uA and the sinks got wider.
   - A stronger latch (60 and 40 uA tails) cut slow, 85 C to 10.7 ns but decided -0.1 uA wrong at fast,
     85 C, 1 mA, because OB swings as a diode and OA does not, which gives about 0.06 uA of systematic
     offset. The 20 and 10 uA latch was kept.

   The old offset bench swept INA against INB in reset, which the shorted reset no longer allows. It now
   bisects on real decisions.

Offset current in 0.5 uA steps
   The first offset current had four 1 uA units. At 0.5 mA a 1 uA step moves both SUB balances by about
   4 quarter LSB, more than the window that a dummy error of 3 LSB leaves, and the offset at the SUB
   currents reaches 7.4 uA sigma at 2 mA. It has six bits of 0.5 uA now (31.5 uA), the smallest unit two
   1 uA devices in series.

Stability bench opens the loops in copies
   The loops are inside the mirror and comparator, so a deck cannot open them in the real subcircuits.
   ``scripts/stability_netlist.py`` writes copies of both blocks with each loop's gate brought out to a
   port, and the bench injects at that port (double injection, so each loop keeps its own operating
   point and load). Its operating point at 1.1 mA needed node hints. The copies are checked against the
   blocks by a test, and the bench must be regenerated when either block changes.

EN start-up past 160 ns at slow, -40 C
   The startup bench at slow (signoff sim, schematic) gives 168 ns from EN to the last mirror or comparator
   node within 1% (204 ns in the first cut of the servo). The last node is the cascode gate ZB, which ends
   near 0.26 V, so its 1% band is only 2.6 mV, and it follows the slow tail of the input loop (CALA and
   CALB settle at about 124 ns). With XMGA as wide as the sense device it was 160 ns, but the copies then
   left saturation at slow, 85 C. The controller's wait had to cover twice this figure, 336 ns, against
   320 ns (64 clocks), and it now covers twice the bias start-up (424 ns at slow) as well, see "Wait too
   short for the bias after reset and RANGE edges".

Decision noise from .noise, as a decision sees it
   The first noise bench integrated the input-referred density up to 25 MHz with the comparator in reset,
   so it counted the reset switch, which is open while a decision integrates, and ignored the swap
   between the phases and the repeated final decisions. It now reads the density at CALA against the
   gain-node difference with the reset switches open and the latch off (STROBE high, LATCH low), and
   weights it the way a decision does. A decision near the balance sees the gain nodes balanced, so a
   noiseless bench servo trims CALA below 1 Hz until they are. Unlimited, it let the operating point
   settle with CALA below ground (tt, 0.5 mA, the earlier comparator), so its current is limited to 20 uA
   and starts from a nodeset, without which the limited servo failed gmin and source stepping. The first
   cut of the bench ran on the earlier comparator, whose latch turned on with STROBE, and held the latch
   heads off with two bench sources. They went with the LATCH input.

   The gain nodes are not ideal integrators. Their pole lies near 19 to 20 MHz (tau 8 to 9 ns at 0.5 mA,
   shorter than the 15 ns integration), so the bench uses the exponentially weighted window with the tau
   read from the AC transfer, which tends to the boxcar sinc when tau is long. The front end's roll-off
   above the pole is kept, because noise born on the gain nodes would otherwise be referred back through
   a falling transfer and grow without bound. The weighting is checked on a resistor with a capacitor,
   whose white density gives sigma in closed form (tests/test_noise_window.py).

   The first formula for the repeated decisions, sqrt(4 sigma_d / (sqrt(pi) R)) codes, holds for decisions
   that alternate on two codes while sigma_d is under half a code. At 0.5 mA sigma_d is 0.8 to 1.0 code,
   and the controller now walks, so the bench gives sigma(delta) = sigma_d sqrt(pi / R), the noise of the
   two phases' means of R binary decisions near the balance, and beside it the rms error of delta with the
   walk and the rounding together from the table that scripts/final_decisions.py writes. In that table the
   walk with 32 decisions at 0.87 code of noise gives 0.415 code rms, about what the rounding alone leaves
   without noise (0.410 code), because the noise dithers the rounding away as fast as it adds its own.

Mirror noise near 2qI at 0.5 mA
   At the MSB 512 step in the 0.5 mA range each of XM1A, XM2A, XM1B and XM2B carries about 0.38 mA in
   weak inversion, and together they give about two thirds of the weighted noise power (noise bench,
   0.5 mA). A degenerated mirror was built and then taken out again. Each of the four devices had a
   100 ohm kit poly resistor in its source, and the level reference a resistor of 120 times that value
   in series, so that CALA sat lower by the resistor's drop at 1.2 mA. The mirror's share fell to 54 to
   56% and sigma(delta) from 0.085 and 0.094 LSB to 0.077 and 0.087 LSB (slow and fast, 0.5 mA), still
   above 0.07, because the comparator's sinks (25 to 29%) and the rest (15 to 19%, the arrays' own
   sources among them) were left. CALA then fell by up to 0.39 V when EN fell, and the enable_kick bench
   gave 0.246 LSB at tt, 85 C and 0.268 LSB at slow, 85 C (0.5 mA) against 0.25, so the old mirror is
   back. A mirror that sits low only while enabled and releases CALA slowly would be the next try.
   Instead the walk of final decisions went from 16 to 32. With the new comparator sigma(delta) is then
   0.059 to 0.068 LSB at 0.5 mA (tt, slow, fast), under the 0.07 LSB of the budget, and the mirror still
   gives about 80% of it.

   On the way there:

   - 180 ohm put XM1A and XM2A 42 to 62 mV into triode at 1.1 mA (tt, 85 C). At slow the level
     reference collapsed, VB fell to 0.09 V with XMRS in triode, and CALA stayed 0.25 to 0.28 V below VDD.
     A sense device four times as wide lowered its VSG enough for the level, but the input loop's phase
     margin fell to 44.8 deg (tt, strobed, 1.1 mA). Twice as wide gave 48 deg.
   - At slow, 85 C the copy servo ran out of range. The cascode XMCA, with its source lowered to the new
     level and its bulk on VDD, needed more gate drive than ZA could give (ZA at its floor of 0.24 V), so
     XMGA took up to 206 uA and the copy gain fell to 0.88. XMCA twice as wide with its bulk on DA,
     XMNA and XMMA four times as wide (ZA down to 0.1 V), and the input and copy devices with their bulks
     on their own sources brought it back to 0.95.
   - 150 and 120 ohm left the input device 13 to 51 mV into triode at slow, 85 C, because the level
     reference can't go lower there. 100 ohm kept 9.8 mV.

   With 100 ohm every mirror bench figure held (copy gain 0.94 to 1.00, copy and input saturation
   margins at least 76 and 9.8 mV, step 9.9 to 12.0 ns, CALA 222 to 386 mV below VDD), the stability
   bench gave at least 48.1 deg, and the cal_level bench a shift of delta of at most 0.004 LSB over 3
   mismatch samples, although each source moved by 0.12 to 0.34 LSB between the two levels, because X
   and R move together.

Comparator with an integration window and own-node feedback
   The split-sink comparator above had three faults (design review, CN-1, CN-3 and CN-4). Its latch tails
   turned on with the edge that opened the reset, so a decision integrated its input for a few ns. Every
   sink was gated by both gain nodes, so the sinks answered the common mode only and the difference saw the
   open-loop input of the common-gate devices. And the offset grew with the common mode, from 3.7 uA sigma
   at 31 uA to 23.5 uA sigma at 1.1 mA (fast, 3 samples), because small sinks carried the whole input.

   The comparator now works in three phases. STROBE low is reset: INA is shorted to INB and XA to XB.
   STROBE high with LATCH low is the integration window (15 ns in the calibration): the difference current
   settles on the gain nodes XA and XB. LATCH high enables a PMOS-input clocked latch on XA and XB, whose
   outputs are held low while LATCH is low, so DECIDE stays low until the latch has decided. The latch does
   not load the gain nodes with regeneration, and XA and XB never swing to a rail, so the loops around them
   do not have to recover between decisions.

   ========================  =====================================================================
   part                      what it does
   ========================  =====================================================================
   XMCA, XMCB                common-gate inputs, 20 uA each, gate VCG from the replica XMRC on NB
   XMLA1 to XMLB2            gain node loads, each split between XA and XB: a diode for the common
                             mode, a current source for the difference
   XMDA, XMDB                voltage-current feedback, each input fed back from its own gain node
                             (about 1 to 3 uA, 15 to 30 uS)
   XMMA, XMMB                common-mode sinks, 200u/2u each, gate NG
   XMUA, XMUB, XMUR          common-mode loop: copies of the NB diode on INA and INB against a copy on
                             NB, integrating on NG; the sinks' gates are the dominant pole
   XMPA1 to XMPB2            common-mode conductance at the inputs, split so that the difference does
                             not see it
   XMIA to XMQB              clocked latch, PMOS inputs matched to the loads' level
   ========================  =====================================================================

   Each input's feedback device is a PMOS from VDD gated by its own gain node. Its gate sits one load
   VSG below VDD, as the loads do, so its current and gm follow the load current and not the input
   common mode, and the difference gain is the same at 31 uA and 1.1 mA (about 2.4 mV for 0.1 uA at
   31 uA and 1.8 mV at 1.1 mA, tt, just before LATCH). With 15 to 30 uS the loop settles in about
   8 to 10 ns, close to the window, so the latch's offset and noise reach the input multiplied by that
   small gm. The common mode of XA and XB is held at one level by the split loads and the fixed current
   of the common-gate devices, and the latch inputs match the loads, so the latch works at one level.

   The input level NB is a diode at about a quarter of the sinks' density at 1.1 mA. INA sits at 0.26 to
   0.43 V over the corners, which keeps the sinks saturated at 1.1 mA except at the fast corner, where
   they are at the edge, and leaves the common-gate devices 0.1 V at slow.

   Alternatives that were tried, in order:

   - A second common-gate pair on the inputs whose shared drain drove the sinks' gate directly (the old
     split sinks, with one gate node). The sinks' gate then had to sit a Vdsat above the inputs at 31 uA,
     while the inputs had to sit above the sinks' Vdsat at 1.1 mA. With low-offset sinks (gm/I of 5 to 7
     at 1.1 mA) both can't hold: the pair went into triode at 31 uA at every corner.
   - A common-mode amplifier sensing the load current of XA and XB and integrating on the sinks' gate.
     Its small-signal gain and its slew rate are tied together (slew over loop bandwidth is the load
     current over the sinks' gm, a few mV), so a 500 uA step of the input common mode would have taken
     tens of ns to follow.
   - The present loop senses the inputs themselves. Copies of the NB diode on INA and INB pull NG up
     harder the further the inputs rise, so the up-steps of the calibration (each step doubles the common
     mode) are followed quickly, while NG falls at 30 uA. With twice that loop gain the loop followed
     31 uA to 1.1 mA within 15 ns at every corner, but its phase margin at 1.1 mA was 29 to 37 deg (tt),
     so the gain was halved. The split input conductance XMPA1 to XMPB2 takes the first part of a step
     and pushes the input pole out.
   - Own-node sinks of larger gm give a lower input resistance but a smaller signal on XA and XB and more
     of the latch's offset and noise at the input. 1 uA feedback devices (15 uS) gave 2 to 6 kohm of
     differential input resistance; 2 uA gives the figures below. The loop gain is limited by the
     intrinsic gain of the common-gate devices (about 30, drain-induced barrier lowering at 2 um).

   Hand runs (signoff sim, schematic; offset with 3 samples):

   ========================================  ===========================================================
   figure                                    value
   ========================================  ===========================================================
   resolve_ns, 0.1 uA, from STROBE           17.0 and 16.7 ns (tt, -40 and 85 C), 18.5 and 17.5 ns (slow),
                                             16.4 and 16.3 ns (fast); 0.05 uA within 0.1 ns of these, ties
                                             at a rail
   rin_diff_31u_ohm                          874 to 1107 ohm (tt), 1694 to 1856 (slow), 601 to 780 (fast)
   rin_diff_1m1_ohm                          751 to 941 ohm (tt), 1098 to 1360 (slow), 541 to 637 (fast)
   current of mirror and comparator          845 to 1010 uA at 31 uA, 2.8 uA or less with EN low
   phase margin, worst loop                  55.3 deg (tt), 52.5 deg (slow), 63.6 deg (fast); the
                                             comparator's own loops 57 to 137 deg
   offset of mirror and comparator, 31 uA    -4.1, 0.7, 1.1 uA (tt); -4.9, 1.2, 1.6 (slow); -3.5, 0.3, 0.9
                                             (fast)
   offset of mirror and comparator, 1.1 mA   -12.7, 1.5, 4.2 uA (tt); -13.5, 1.7, 7.0 (slow); -12.2, 1.1,
                                             2.7 (fast)
   offset of the comparator alone, 31 uA     0.6, 0.1, -1.0 uA (tt); 0.4, 0.2, -1.4 (slow); 1.0, 0.1, -0.6
                                             (fast)
   offset of the comparator alone, 1.1 mA    3.8, 0.8, -2.0 uA (tt); 3.5, 0.9, -2.0 (slow); 4.4, 0.7, -1.6
                                             (fast)
   offset current, range and largest step    33.1 uA and 0.57 uA (tt), 31.9 and 0.53 (slow), 33.0 and 0.55
                                             (fast)
   ========================================  ===========================================================

   The offset bench now bisects a second comparator fed straight from ideal currents in the same runs,
   so the comparator's share is printed beside the row's figure (comparator_offset_*). The rest, about
   -16, 1 and 6 to 9 uA at 1.1 mA in the three samples at every corner, is the mirror's.

   Operating point with STROBE high and LATCH low (comparator alone on ideal inputs, scratch DC runs):
   the gain nodes sit at 0.67 and 0.69 V at tt (31 uA and 1.1 mA per side), 0.53 and 0.55 V at slow,
   0.82 and 0.86 V at fast and 0.54 and 0.58 V at slow, 85 C; INA sits at 0.34 and 0.36 V, 0.42 and 0.43 V,
   0.26 and 0.28 V and 0.36 and 0.39 V, and NG at 0.17 and 0.45 V at tt. The comparator alone draws about
   120 uA besides its inputs.

   With the stand-in VBP diode and INA and INB held at 0.3 V, the mirror alone gave 20 to 29 uA in two of
   three samples at 1.1 mA (tt and fast, a scratch DC run), so the mirror also set most of the 31.1 uA of
   the review's worst sample.

   The benches that load the comparator (comparator, offset, offset_trim, stability) take VBP from
   unasteer_bias with IREF at 50 uA and RANGE high, in place of the 10 uA stand-in diode. Every one of
   them converged without new node hints.

Common-mode steps faster than the loop (open)
   In scratch transient runs of the comparator alone on ideal inputs, every decision at +-0.1 uA was right
   15 ns after a step of the common mode from 550 uA to 1.1 mA and back, at tt, slow, fast and slow, 85 C.
   A step from 31 uA to 1.1 mA within 15 ns is followed at tt, slow and fast but gave the wrong sign at
   slow, 85 C, and after a step down from 1.1 mA to 31 uA NG needs 50 to 80 ns, because it falls at 30 uA.
   The calibration only steps up, doubling at each step, and the comparator bench leaves 50 ns after its
   step down, so neither shows there. The first decision of each step is the one at risk.

   The mirror bench shows the same limit. Its step from 31 uA to 1.1 mA, with the comparator in reset,
   settles in 15.5 and 23.7 ns at slow (-40 and 85 C) against 5.8 and 7.1 ns before, because the inputs
   rise until NG has caught up and the copies' cascodes lose their margin meanwhile (stretch row
   mirror_step, 15 ns; tt 7.1 to 11.9 ns and fast 5.8 to 8.7 ns are met). A PMOS that adds pull-up on NG
   only once FU falls a threshold below its level did not change the 15 ns case at slow, 85 C, and was
   left out.

EN start-up of the new comparator
   A scratch deck of bias, mirror and comparator (supply ramp, then EN at 1 us, comparator integrating)
   puts the last node within 1% at 217 ns at tt and fast and 361 ns at slow with 31 uA per side, and at
   193 to 199 ns with 1.1 mA. The last node at 31 uA is NG: there the split input conductance carries the
   whole input, the sinks are nearly off and the common-mode loop has little gain (4 dB at slow), so NG
   creeps. The mirror's own nodes settle in 71 to 199 ns as before, and the bias start-up from the supply
   ramp (814 to 835 ns) still sets the controller's wait.

Mirror input loop under 45 deg with the arrays on CALA (fixed)
   The stability bench loaded CALA and CALB with 0.5 pF and no arrays, and gave 52.5 deg at slow as its
   worst loop. CALA really carries both arrays' open calibration switches, the drawn array's wiring and the
   core's 60 fF wire: 0.89 to 0.95 pF besides the mirror's own, which the bench, now wiring both arrays
   as the core does (every source on OUTP), prints as load_*_pf (fast and slow). With that load the
   regulated input (XMFA sensing CALA, XM1A driven from YA) at 31 uA gave 47.5 deg at tt, 43.1 deg at
   slow and 59.2 deg at fast, in both ranges (hand runs of signoff sim of the new bench on the old
   mirror). The loop's second pole is CALA itself, the sense device's 1/gm against CALA's capacitance,
   and at slow it sits near the 101 MHz crossing.

   Tried in scratch runs at slow, 0.5 mA range: a sense device two and three times as wide at 0.5 um
   (replica and copy sense device scaled with it) raised the crossing with the pole and gave 41.9 and
   41.8 deg; 0.4 and 0.3 um gave 43.0 and 44.2 deg; a single 40 um finger moved CALA to 26 mV below VDD
   and was dropped; 1 pF from YA to ground gave 47.6 deg but slows YA, which the sense current slews.
   The fix is a MIM capacitor from CALA to YA across XM1A on each side, Miller compensation that splits
   the two poles: 0.5, 0.73 and 1 pF gave 57.4, 61.6 and 67.0 deg at slow. With 0.73 pF the input loop
   gives 63.1 deg at tt, 62.0 deg at slow and 68.2 deg at fast at 31 uA (row mirror_input_stability),
   and its crossing moves from 101 to 92 MHz at slow. The worst loop of the bench is now the
   comparator's common-mode loop at 1.1 mA, 56.5 deg at slow. In hand runs at slow the mirror step reads
   15.5 and 23.8 ns (15.5 and 23.7 before), the noise bench 0.059 LSB at 0.5 mA, comparator_resolve
   18.5 ns, startup 786 ns, and enable_kick at most 0.168 LSB at slow and fast.

   The comparator, mirror, offset and offset_trim benches now load CALA and CALB with 1 pF, above the
   largest load that the stability bench prints, in place of 0.5 pF.

   At the crossed corners of benches/crossed_corners.toml (signoff sim, 2026-12-22) the input loops give
   59.7 to 69.7 deg, the whole bench 56.7 to 67.3 deg, and the load 0.88 to 0.95 pF.

Controller and co-simulation
----------------------------

Wait too short for the bias after reset and RANGE edges
   The controller waited 64 clocks (320 ns) after EN, twice the start-up of the mirror and comparator, but
   the convert bench releases reset at the end of its supply ramp and changes RANGE between its two
   calibrations, and in both cases the bias is still moving. The startup bench gives 424 to 565 ns for the
   bias from the supply ramp. At the slow corner the convert run then stored 0.5 mA corrections of
   -0.5, -1, -2 and -4 LSB with a trim of 7, where the dac run, which starts from a settled operating
   point, stored -1, -2, -4 and -7.5 LSB with a trim of 6 (hand runs of signoff sim, schematic). The mirror
   repair also raised the EN start-up to 168 ns. The wait is now 240 clocks (1.2 us), twice the longest
   bias start-up, and it costs about 1,000 quiet time points a calibration.

Clock edges counted twice in Icarus
   With different adc_bridge thresholds the bridge passes through an unknown level on every edge, and a
   posedge from 0 to x and again from x to 1 counted each clock twice. The thresholds are now both VDD/2,
   and the wrapper turns every input that is not a clean 1 into 0.

Outputs one event late
   Without the model's ``delay`` parameter, d_cosim read the outputs before the nonblocking assignments of
   the same edge, so each output appeared at the next input event. The model now sets ``delay=10p``.

Simulation hung at the first output change
   The Icarus interface of d_cosim keeps each Verilog port in one 32-bit word, and a 33-bit port hangs. The
   wrapper splits the 42 outputs into ports of 10 and 32 bits, in the same node order.

Adder too slow
   Four chained masked adds failed setup by 0.22 ns in a pre-layout timing check. The pair sums c0 + c1
   and c2 + c3 are now registered, so the adder makes one three-input add.

Moved strobe not caught
   The first testbench comparator answered correctly at every clock, so a strobe one clock off passed. The
   model now answers wrongly until 5 clocks after the strobe rose, and a decision-timing case was added.

DECIDE margin measured at the wrong edge
   The first dac runs printed negative margins between DECIDE settling and its capture, because the
   measure took the first clock edge after the strobe as the capture edge. The capture is the fifth edge
   after the strobe rises. The measure and its test were corrected, and the margins of those runs were
   computed again from their DECIDE records (18.8 to 21.2 ns at tt).

Testbench out of step with the 7-bit MSB searches
   With MSB_SEARCH_BITS = 7 a calibration makes 64 decisions, but the testbench counted 72 and tracked
   8-bit searches, so 45 cases failed on the sequence length or on the search results they read from the
   pins. The decision counts, the MSB search window and the restart points are now derived from the
   controller's parameters, and the testbench also builds with ``-P unasteer_ctrl_tb.MSB_SEARCH_BITS=8``.
   The capture flip-flop of the testbench, which had been clocked on every edge, now runs on capture_clk as
   the kit flip-flop does, so a capture pulse on the wrong edge gives wrong decisions.

SUB search railed by the comparator offset
   The SUB step's trial span is 3.75 LSB, and the comparator and mirror offset at the SUB currents
   (5 uA sigma at 0.5 mA, 7.4 uA at 2 mA) moves both phases' balance by half of it, so most mismatch
   samples railed the SUB search and left the dummy up to 1.5 LSB wrong where v crosses 64. An offset step
   now runs first: the dummy goes to one side with the SUBDAC at mid code, a 7-bit search finds the offset
   current that balances the comparator, the dummy goes to the other side, and the mean of the two results
   nulls the offset alone. The offset current holds to the end of the calibration. Repeating the SUB step
   until it stopped railing was tried first in the testbench. It worked, but each repeat moved READY by
   400 ns, while every bench schedules its codes from a fixed READY edge.

MSB 512 search clipped in the 0.5 mA range
   The CI dac runs of mismatch sample 1 at 0.5 mA ended the MSB 512 search at 0 in both phases at every
   corner, so its correction was clipped and dnl_cal_05ma reached 0.598 LSB at slow. The sum of the two
   phases' results moved from 33 to 27 to 16 to below 0 over the four MSB steps: a mirror ratio error of
   about 4% moves the balance in proportion to the routed current, which doubles from step to step. Each
   MSB window is now centred on the sum that the previous steps predict, S_k + 2 (S_k - S_k-1). Hand runs
   of the dac bench at slow, 0.5 mA (signoff sim, schematic) then gave 0.395 LSB for sample 1 and 0.280 LSB
   for sample 2, against 0.598 and 0.603 LSB before.

Conversion started while CALA and CALB were still rising
   On the extracted array the enable_kick row read 1.1 to 5.5 LSB at tt (0.05 to 0.08 LSB on the
   schematic array). When the mirror is disabled, CALA and CALB rise from about 1.07 V to VDD within
   20 ns, and each off calibration switch couples that edge into its unit's common source through 8 fF of
   drain-source metal, 130 fF per line over the array. The output dipped by 11.6 uA and VBN took about
   200 ns to recover. The controller now disables the mirror and comparator 40 clocks before READY, on
   the last decision's end, where a drive pulse takes every source off CALA and CALB, and conversion
   starts after it. The enable_kick bench lets the bias settle for 1 us before EN falls and judges the
   output from READY on: 0.002 to 0.15 LSB at tt, slow and fast, -40 and 85 C, both ranges (signoff sim,
   extracted array). With the doubled switches of the headroom fix, tt and slow gave 0.008 to 0.17 LSB.

MSB headroom read as zero on the extracted array
   The dac bench probed the source and cascode of an MSB 512 unit by device name. The extracted array's
   devices are renumbered, and ngspice measured the missing vectors as 0 V without an error, so the first
   hand runs on the extracted array printed source and cascode margins of exactly zero. The dac and
   sources benches now read MSB 64's source and cascode nodes, which keep their names after extraction,
   and take Vdsat from replicas that controlled sources hold at those node voltages. The sources bench
   reads each MSB group's current by steering that group alone to OUTN.

Comparator cases began while the mirror was starting
   The comparator bench enabled both blocks at 5 ns and strobed its first case at 75 ns, while the copy
   servo of the mirror was still settling (about 70 ns). At slow, 85 C that first case took 24.3 ns with
   the first offset current and just over 25 ns with the six-bit one. The controller waits 1.2 us after
   enabling them, so the first case now starts at 300 ns: 12.4 and 16.8 ns at slow, -40 and 85 C (signoff
   sim of comparator, schematic).

Drivers lost a held code after 1.7 us at ff, 1.08 V, 85 C
   The enable_kick bench loads a code into the drivers with two clock pulses and then stops the clock.
   With EN moved to 1 us the run lasts 1.8 us, and at the crossed corner ff, 1.08 V, 85 C the 0.1-size
   driver of L0 lost its state from about 1.75 us (SP from 1.08 to 0.90 V), so the figure read 3.1 and
   5.2 LSB. In operation a driver holds for at most 200 ns (the release). The bench now refreshes the
   code every 100 ns up to 900 ns, and the same corner gives 0.02 and 0.13 LSB (scratch configuration of
   crossed corners, signoff sim, extracted array).

Array current still moving when enable_kick dropped EN at fs, 85 C
   The enable_kick deck started at full supply, and at the crossed corner fs, 1.2 V, -40 C, 0.5 mA its
   operating point failed, so it gave no value. The supply, IREF, EN and the held-high gate lines now ramp
   from zero over 10 ns, as in the whole-circuit benches, and that corner gives 0.049 LSB. The same run at
   85 C gave 1.10 LSB, but not from EN: a raw file showed the OUTP current 144 LSB low at 500 ns and still
   1.1 LSB low at 1.2 us after the ramp, settling with a time constant of about 100 ns at the end, so EN at
   1 us fell on a bias that was still starting. EN now falls at 2 us and the code is refreshed until
   1.9 us. At fs, 1.2 V, 0.5 mA it gives 0.108 LSB at -40 C and 0.166 LSB at 85 C (signoff sim with the
   crossed corners of benches/crossed_corners.toml, extracted array, the comparator of that time).

Controller seen for a moment before its reset
   The controller testbench runs two instances of the controller, one decision per bit and the product's
   16 final decisions, and a select bit chooses whose outputs the array model sees. The first version
   switched that bit in the same step that asserted reset, so the product instance's STROBE and LATCH,
   still high from its own run, reached the model for zero time. Every product run then counted one extra
   decision and one final trial code wrong, and the LATCH timing check saw a LATCH that rose with STROBE.
   The testbench now switches one clock into reset, when both instances have cleared their outputs.

Empty sensitivity list in the one-decision build
   With FINAL_REPEATS = 0 the rounding of the fractional delta folded to a constant, and Icarus warned
   that its always_comb process had no sensitivities. The rounding is now generated only when the count
   is not zero, and a constant zero takes its place otherwise.

Final decisions that keep all or none
   The final decisions first alternated between t0 and t0 + 1 and estimated the balance as
   t0 - 1/2 + 2k/16 from the count k of kept decisions, which caps the estimate at 1.5 codes from t0. In
   the testbench's case with 0.7 code rms per decision on 40 random arrays at 0.5 mA, 16 of the 320 MSB
   phases kept all or none, and the worst major carry was 0.504 LSB (rms 0.207 LSB). That array had its
   MSB 512 search end 1.6 codes below the balance in phase A, so all 16 final decisions kept and the
   estimate stopped at t0 + 3/2. The final decisions are now a tracking walk: the first is on t0,
   each later one a code above the one before after a kept decision and a code below otherwise, within the
   window, and the estimate is the mean of the 16 codes decided on. Without noise the walk alternates
   between t0 and t0 + 1, so the corrections are those of one decision per bit (case CN-7). On the same
   arrays and noise seeds no phase keeps all or none, and 29 phases end with a mean more than a code from
   t0 + 1/2, beyond the reach of the alternation. The window margin that the cosim wrapper prints now counts
   every code the walk visited, so a walk that reaches a window end gives 0.

   .. list-table:: Major carries of 40 random arrays at 0.5 mA (controller testbench, Icarus)
      :header-rows: 1

      * - noise per decision
        - count
        - worst
        - rms
        - above 0.5 LSB
      * - 0.7 code rms
        - 16 final decisions
        - 0.312 LSB
        - 0.164 LSB
        - 0
      * - 0.7 code rms
        - one decision per bit
        - 0.653 LSB
        - 0.397 LSB
        - 7
      * - 0.3 code rms
        - 16 final decisions
        - 0.199 LSB
        - 0.131 LSB
        - 0
      * - 0.3 code rms
        - one decision per bit
        - 0.392 LSB
        - 0.219 LSB
        - 0

Halves of delta rounded upward (fixed)
   With 16 final decisions delta is (sum_B - sum_A) / 16, and a half code comes up in about one delta in
   eight at 0.5 code rms per decision (scripts/final_decisions.py, balances uniform within a code). The
   first version rounded halves up, which in that model moved delta by +0.064 code on average. Halves now go
   to the even code, which is symmetric in the sign of delta and moves it by under 0.002 code in the same
   model. Rounding halves away from zero is symmetric too, but it adds to the magnitude of delta at every
   half. In the testbench's case with 0.5 code rms per decision on one array over 32 seeds, the
   mean error of delta is +0.137, +0.181, -0.119 and -0.069 code at MSB 64 to 512, against mean magnitudes
   of 0.24 to 0.49 code (0.61 to 0.89 code with one decision per bit). Those means follow where that
   array's balances lie inside their codes.

Cast of width zero at one final decision
   With FINAL_REPEATS = 1 Icarus stopped on an assertion in the rounding of delta, whose remainder then had
   no bits, before it reported the parameter check. The rounding is now generated for two or more final
   decisions only, so the check's message comes out.

Testbenches
-----------

Settle bench without an operating point at fs, -40 C (fixed)
   At the crossed corner fs, 1.2 V, -40 C the settle bench's operating point failed at full supply (gmin and
   source stepping both failed, trouble at IREF), and the row got no value. The bench now ramps the supply
   and reference from zero, loads code 511 with single clock pulses every 100 ns while the bias settles,
   and starts the running clock at 1.2 us, with a time point at least every 50 ps around the step. It
   reads 2.66 ns there. At the other corners it reads longer than the deck that started from an operating
   point (sf, -40 C: 2.65 against 1.39 ns; ss, 85 C: 2.03 against 1.90 ns; tt, slow and fast at -40 and
   85 C: 1.72 to 2.66 ns, against 1.23 to 2.66 ns in CI before), with the same currents before and after
   the step. The step is about one LSB, inside the band, so the figure is the time until the switching
   glitch stays inside the band, and the glitch depends on the charge on the drivers' held nodes, which an
   operating point sets to no real state and clocking sets as in use. Starting the 50 ps points at the
   running clock's first edge instead of 20 ns later changed nothing.

Startup figure could come from an earlier node
   The startup bench measured every node with the same ``meas`` names inside its loops, and a failed
   measure keeps its old value, so a node that was never measured would have passed with the previous
   node's settling time. Every result now starts at -1 and is checked. A node that is already settled
   over the whole window counts as settled at the window's start, and a failed measure counts the node as
   settled at 10 us and raises ``failed_measures``, which fails the startup row. The figures did not move
   (settle_ns 491 ns at tt, signoff sim of startup, schematic).

Sources bench tied to one kit install
   The sources deck loaded the models from a fixed kit path and set its own corner, temperature and
   supply, so it could only run at tt and 27 C. It is now a plain deck that takes models, temperature and
   VDD from signoff and prints its figures by name. The calibration lines were held by ideal sources,
   which are now resistors to VDD (no current flows there with every group on OUTP). At tt it gives
   g_percent 0.81 and unit_error_percent 4.6 in the 2 mA range (signoff sim of sources, schematic).

Drawn MSB array
---------------

LVS found 220 devices against 96
   In the edge units the VSS via landed on the centre drain column of the source and cascode, and the script
   skipped that column's own via, so the column floated. The VSS track moved 0.34 um off centre and the
   via-skip distance went down to 0.25 um.

404 via spacing errors
   Magic's ``load`` read back the previous run's file, so every shape was drawn twice, slightly offset. The
   script deletes the old files before it loads.

Each finger extracted as its own transistor
   Magic extracts the array as 1,584 single-finger devices. ngspice then evaluated each finger as a lone
   device, which gave 6% less current than the schematic's multi-finger devices (2.066 against 2.194 mA)
   and took about 7 times as long (190 s against 25 s for one msb_step run at tt). ``make layout`` merges
   the parallel fingers back into the schematic's 96 devices and keeps every extracted capacitor, and that
   netlist is what the benches simulate.

Clock feedthrough counted as settling
   The first msb_step window ran past the falling clock edge, where feedthrough (4.95 uA on the schematic,
   3.7 uA extracted) crosses the 3.9 uA band, so the schematic missed 2 ns (2.6 ns) while the extracted
   array passed. The step is now judged until the clock falls, and the feedthrough is printed apart. The
   settle bench of the whole core still counts it: 2.64 ns at tt, -40 C on the extracted array, against
   1.13 ns on the schematic, with the step within 1.6 uA of its final value 1.1 ns after retiming.

Bias lines kicked by the gate and output wiring
   With the drawn array in the benches, a static code sweep of the analog core (hand runs of a scratch
   deck through ``signoff sim`` at tt, bypass codes held 80 ns each, no mismatch) bowed by -0.85 LSB at
   511 in the 0.5 mA range and -0.16 LSB in the 2 mA range, and the sum of the two output currents rose
   by 1.8 LSB from code 0 to 1023; with the schematic array the same deck gave -0.01 LSB and a flat sum.
   The extraction had 11 fF from SP3 to VBC, where their M5 lines ran side by side, and 34 fF from OUTP to
   VBN and 29 fF from OUTN to VBC, where the bias tracks ran beside the output buses down every column, but
   well under 1 fF to the opposite gate and output. So every code change kicked VBC by up to 6 mV and VBN
   by 0.5 mV, and at 0.5 mA both bias lines recover with a time constant of 50 to 70 ns: the array current
   moved by up to 2 LSB for a hundred nanoseconds after each change. That is the history-dependent
   scatter of the convert bench at 0.5 mA (13 wrong codes at tt in the CI run of 3230dea), and the same
   kick reached the slow-clock codes of the dac bench.

   Fix: the bias lines now lie next to the array with the VSS line between them and the gate lines, and
   in each column the VBN and VBC tracks run between VSS tracks, clear of the output buses, which moved
   0.15 um outward to make room. The couplings became 2.6 and 2.3 fF (OUTP and OUTN to VBN), 1.8 and
   1.6 fF (SP3 and SN3 to VBN) and 0.6 and 0.7 fF (SP3 and SN3 to VBC), so the opposite edges cancel. The
   same sweep then gave -0.05 LSB at 511 (0.5 mA) and -0.02 LSB (2 mA), with the sum within 0.05 LSB.
   DRC, LVS and msb_step still pass (signoff/msb_array.toml, hand run); the wiring grew from 3,047 to
   3,385 fF, nearly all of it to VSS.

   The same kicks were behind two open findings of the CI run of 3230dea. The 256 carry had read +0.17
   to +0.64 LSB in every dac run since the comparator was rebuilt, because the slow-clock codes of the dac
   bench still carried the kick of the code before; at tt, 0.5 mA, mismatch sample 1 the dac bench now
   gives 0.335 LSB (0.636 before), with the same stored corrections. And the convert bench at tt (hand
   run) now finds no wrong code, with errors of at most 0.10 LSB at 2 mA and 0.24 LSB at 0.5 mA against
   up to 2 LSB before; its 0.5 mA calibration now stores corrections of 0 to -0.25 LSB, where the kicked
   decisions had stored 0.5 to 3.5 LSB. In the CI run of e73f0ad the calibrated DNL was 0.069 to
   0.270 LSB at 2 mA and 0.135 to 0.346 LSB at 0.5 mA, the 256 carry read -0.35 to +0.31 LSB, and the
   convert bench found no wrong code at any corner.

Operating point of msb_step failed at slow
   A driver's slave node floats while its clock is low, and the fallback transient start was still running
   after 7 minutes. The deck sets an initial condition on each slave node and runs with the project's
   chgtol and rshunt.

Simulation time
---------------

The whole circuit at first took about 3.6 s of CPU per simulated ns. A 20 ps print step capped the time
step between clock edges, so the decks now use 1 ns and leave the edges to the truncation-error control.
A relative tolerance of 1e-4 doubled the Newton iterations, while 1e-3 moved the averaged differential
current of a static code by 18 nA (0.01 LSB in the 2 mA range), so the default is used. The driver was
redrawn with 26 transistors instead of 38. Even so a dac run needed 95 to 105 minutes of CPU, because
every driver was retimed at 200 MHz.

Quiet calibration
   ngspice evaluates every device at every time point, and the time points follow the edges, so CLK now
   goes straight into the controller and the controller gates the drivers' clock and the DECIDE capture
   clock. In calibration the analog netlist sees one retiming pulse, one strobe and one capture pulse per
   decision. A decision then costs about 120 accepted time points at tt with the settings below: about 35
   on the rising and 30 on the falling edge of the retiming pulse, 20 to 25 each on the strobe and the
   capture, and one a nanosecond in between, where the 1 ns print step sets the pace.

Bench clock
   A pulse clock puts four breakpoints into every cycle, and ngspice restarts its step after each. The
   benches now drive CLK from a 200 MHz sine through 50 ohm, which the controller's bridge reads at VDD/2
   like any other edge. In the wait of 64 clocks this costs 1.1 time points a nanosecond (dac deck at tt).
   The print step of 1 ns is kept, because the bridge sees the sine only at time points, and a longer step
   would make the gated pulses jitter by up to the step.

Simulator settings
   Each setting was measured on the first 560 ns of the dac deck (reset, the wait and four decisions, 2 mA,
   no mismatch), with hand runs of ngspice on the deck that signoff sim wrote for each corner. The table
   gives transient Newton iterations and accepted and rejected time points, which set the CPU time (about
   14 ms an iteration) and, unlike seconds, do not depend on what else the machine was running.

   .. list-table::
      :header-rows: 1

      * - setting (all with KLU)
        - tt
        - slow
        - fast
      * - gear
        - 7,797 (1,617 + 383)
        - 7,773 (1,622 + 380)
        - 8,025 (1,661 + 408)
      * - trap
        - 6,383 (1,350 + 265)
        - 6,852 (1,349 + 272)
        - 6,702 (1,375 + 275)
      * - trap, chgtol=1e-12
        - 4,485 (854 + 20)
        - 4,319 (841 + 24)
        - 4,537 (856 + 15)
      * - gear, chgtol=1e-12
        - 4,533 (894 + 42)
        - 4,649 (876 + 29)
        - 4,594 (896 + 34)

   KLU left the iterations as they were and cut the factor time of a 700 ns window at tt from 17.4 to
   5.4 s. A charge tolerance of 1e-12 C, against the default 1e-14 C, took away most of the rejected time
   points. The operating point was measured alone:

   .. list-table::
      :header-rows: 1

      * - operating point
        - tt
        - slow
        - fast
      * - default
        - 3,241 iterations, 43.5 s
        - 3,718 iterations, 102.2 s
        - 3,265 iterations, 55.2 s
      * - gminsteps=0
        - 313 iterations, 5.7 s
        - 1,017 iterations, 43.6 s
        - 186 iterations, 3.1 s

   Gmin stepping fails on this circuit (dynamic and true gmin stepping both), after which source stepping
   finds the operating point anyway, and ``gminsteps=0`` went to source stepping at once with the same
   solution (1 nV on the bias nodes at tt).

A dac run past its time-out: the pivot order from the operating point
   In CI the dac run at fast, 2 mA, mismatch sample 1 did not finish within 45 minutes. Run by hand on the
   same deck (ngspice with ``rusage all``) it took 3,657 s, of which 2,489 s were matrix factorisation: 40 ms
   for each of its 62,845 iterations, against 15 ms of device evaluation. Its operating point at full
   supply needed 9,787 iterations of source stepping, and the pivot order that Sparse chose there made every
   later factorisation slow. The same deck (bias of 7083eb2) with the supply and IREF ramped from zero over
   10 ns, before reset is released, had an operating point at zero volts and took 774 s, 44 s of it
   factorisation, and 728 s with KLU (24 s). The dac and power benches now ramp the supply as the convert
   bench always did, and keep the default solver, because KLU fails the operating point of mismatch samples
   at full supply and gains only 6 % here.

Convert runs ended on a time step too small
   Two hand runs of the convert bench at tt stopped with a time step too small, at 2.43 us and, with a
   1 Tohm shunt on every node, at 5.23 us in the second calibration, and the second failure came back at
   the same time point when the deck was run again. All nodes saved over the last 30 ns showed the
   comparator regenerating while the sine clock crossed VDD/2 inside the failing step. d_cosim hands the
   clock edge to Icarus, which can't go back when ngspice then rejects the step. A charge tolerance of
   1e-13 C moved the steps and passed the same point, and more iterations per step (itl4=100) did not.
   Each whole-circuit run is now made once more with chgtol=1e-13 when it ends on a time step too small,
   and the bench prints how many attempts it took (``attempts``).

   On the circuit of 7083eb2 the convert deck ended that way with chgtol=1e-12 at tt (at 9.24 us of its
   9.73 us) and at slow (3.99 us), and passed with 1e-13 at both (hand runs, 2,484 s at tt and 3,125 s at
   slow with the failed attempt), while fast passed with 1e-12 (1,840 s). Its first attempt cost up to half
   an hour for nothing and put the convert runs past the rest of CI, so the convert bench now starts with
   1e-13 and falls back to 1e-12. It is also listed first in the configuration, but in the CI run signoff
   still started all 18 dac runs before it, so the convert runs end CI.

   In the same CI run the dac run at slow, 0.5 mA, mismatch sample 2 ended on a time step too small in
   both attempts (4.65 us at 1e-12, 2.56 us at 1e-13), so the row had no value there. Its deck, run by hand
   with chgtol=3e-12, passed in 781 s, and 3e-12 is now the third and last attempt of every bench.

Convert bench split in two
   One convert run of both ranges took 3,100 s of CPU, and signoff starts it only after the 18 dac runs,
   so in the CI run of 3230dea it alone set the end of CI (110 minutes). The two ranges now run as two
   simulations side by side, one ngspice each, and each takes its own attempts. Both start from reset in
   the 2 mA range. The second switches RANGE to 0.5 mA 800 ns after reset, once the 2 mA bias has
   settled and before the first decision, so the RANGE edge and the recalibration it starts are run, but
   a RANGE edge after a finished calibration is not on transistors; the controller testbench has that
   case in logic ("RANGE edge in conversion"). At tt the two parts took 1,442 and 1,478 s of CPU (hand run).

A time step too small during the supply ramp
   With the new comparator and mirror both in the netlist, one mismatch sample (slow, 0.5 mA, sample 2)
   ended on a time step too small at 5 ns, half-way up the 10 ns supply ramp, with chgtol 1e-12 and
   1e-13; removing either block from the netlist let it pass. The simulator had taken 1 ns steps along the
   two-point ramp. The dac and power benches now ramp the supply and the reference with a corner every
   0.5 ns, and each corner is a breakpoint, which keeps the steps short until the supply is up. The same
   deck then passed the ramp at the first setting. Two other hand runs stopped later, at 2.1 us (a SUB
   phase swap) and 4.5 us (a latch decision of the MSB 512 step) after 1,414 Newton iterations at the last
   time point; their cause is not found yet, and the next attempt of the runner is what carries them.

KLU fails the operating point of mismatch samples
   The first CI run with ``klu gminsteps=0`` failed the operating point of every mismatch sample of the dac
   bench that had started (tt, 2 mA, samples 1 to 3, and two more), with a time step too small at the
   initial time point. Gmin stepping with KLU failed on the same deck, and so did source stepping, while
   the default solver (Sparse 1.3) finished source stepping on it (hand runs of ngspice on the deck of
   sample 1 at tt, 2 mA). The whole-circuit runs now use the default solver and the default
   operating-point path, with ``method=gear chgtol=1e-12 rshunt=1e12`` (scripts/whole_circuit.py).

Trapezoidal integration gave wrong decisions
   With trap, a whole dac run at tt, 2 mA, without mismatch stored corrections of -0.5, -1, -2 and -2.5 LSB
   and a dummy trim of 7, where every correction should be near zero, and the calibrated DNL at 512 came
   out 1.47 LSB. The INA to INB difference before each strobe showed why: in the MSB 512 step a difference
   of +0.056 mV was decided low after a run of high decisions, and -0.057 mV high after a run of low ones,
   so every decision leaned about 0.3 LSB against the one before. The comparator bench alone, with the
   same settings and a 20 ps step, resolved 0.05 uA at 1 mA, and the same deck with a pulse clock (whose
   breakpoints keep the step small through each regeneration) calibrated to within 0.25 LSB. The weakly
   damped trapezoidal rule carries error from one long step into the next regeneration. With gear at the
   same charge tolerance the run stored corrections of 0 and a trim of 8, at about the same cost, so gear
   stays. Hand runs of the dac deck to READY at tt, 2 mA: trap 514 s of CPU, gear 535 s.

Decision length and count
   The decision stays at 10 clocks. Its quiet clocks cost one time point a nanosecond, so 8 clocks would
   save under a tenth of a decision. The MSB searches were cut from 8 to 7 bits over the middle of the
   trial range, which leaves 64 decisions instead of 72 and needs the offset and the source error of every
   step under 32 LSB together. The controller prints every search result, and the dac bench counts the
   searches that end at either end of their range (``search_limits``).

Static windows after READY
   The dac bench slows its clock to 50 MHz from the first trough after READY. Each code is retimed once
   and held for 20 ns, and its current is averaged from 8 to 18 ns after the retiming edge. Only the codes
   that a figure uses are converted (0, 1023 and both codes of every major carry, with and without
   CAL_BYPASS), 20 windows instead of 36.

Bench clock as a digital source (tried, not kept)
   The first 2 us of the dac deck at fast, 0.5 mA, mismatch sample 1 (the supply ramp and the wait) took
   154 s of CPU, 10,094 Newton iterations for 2,128 time points, with the 200 MHz sine into the
   controller's adc_bridge, and 70 s, 4,764 iterations for 2,126 time points with the same clock as an
   XSPICE digital source (d_source) wired straight into d_cosim; with the clock held low it took 72 s
   (hand runs of ngspice on the deck that the CI run of 4fd2d24 wrote for that run). So each crossing of the
   bridge's threshold costs about six Newton iterations, and in quiet stretches the clock doubles the cost
   of a time point. A dac run at fast, 0.5 mA, samples 1 and 2 with the digital clock (signoff sim) then
   printed 15 and 22 "time reversal ... in Icarus Shim VPI" errors, each on a clock edge that starts or
   ends a drive pulse: the clock event reached Icarus in a time step that ngspice then rejected, and
   Icarus can't go back. Sample 2 ran through in 1,254 s of analysis (sample 1 with the sine: 1,443 s), but
   a run that has sent Icarus back in time is not trusted, so the benches keep the sine. Shifting the
   bridge's delay to 1 fs or 1 ns, or a clock with flat tops (1 - tanh(20 cos)), did not lower the
   iterations of the wait (9,696, 10,471 and 11,430).

Print steps of the short benches
   The comparator bench ran 1,255 ns with a 20 ps print step, which caps the time step, and took about
   430 s of CPU a run at tt. A 50 ps step gave resolve times 0.01 to 0.05 ns shorter (each case's resolve
   time is its last time point before DECIDE reaches its rail, so it reads up to a step early) and the same
   input resistance, rail margins and CALA drops to four digits, for 46% of the CPU (hand runs of signoff
   sim at tt, -40 and 85 C); the bench now uses 50 ps. The offset_trim bench now bisects only the settings
   that its figures use with OFS_SIGN low (1 and 63), 10 of 16 bisections, with the same figures at tt.
   A 5 ns print step in enable_kick read the largest kick 0.0035 LSB (2%) lower at tt, 0.5 mA, 85 C,
   because the kick is largest at the window's first time point, so that bench keeps 1 ns.

Conversion
----------

Codes off the line at 200 MS/s: the bias moved after READY (fixed)
   In the run of .ci/run on the circuit of 0d10658 the convert bench found 34 wrong codes at tt, 45 at slow
   and 27 at fast, most of them in the 0.5 mA range, while 16 of the 18 dac runs met dnl_cal. A fit of the
   errors against the code and against the step from the code before left a scatter of 0.21 to 0.25 LSB
   rms in the 2 mA range and 0.46 to 0.53 LSB rms in the 0.5 mA range, with no dependence on the step.

   Two things were ruled out by hand runs of the convert deck at tt with a raw file (schematic). The sample
   point: the differential current is flat from 4 to 4.9 ns after the retiming edge, and an average over 3
   to 4.5 ns gave the same count (3 and 32 wrong codes against 3 and 31). The simulator's tolerance: with
   reltol=1e-4 in place of the default 1e-3 the count and the errors were the same to the second decimal
   (3 and 31), for 17 % more CPU. Dividing each code's differential current by the sum of both output
   currents at the same instant left no wrong code and 0.05 to 0.1 LSB rms, so the whole array current was
   moving: it rose by 0.2 % in the 2 mA range and 0.4 % in the 0.5 mA range over the 320 ns of the codes,
   which moves a code near full scale by up to 2 LSB.

   Cause: VBP, which biases the mirror and the comparator, also set the fixed part of VBC. Disabling the
   mirror and comparator at the end of calibration kicked VBP up by 45 mV; VBC fell 6 mV and recovered over
   150 ns, and VBN and the array current followed for about 500 ns, so every conversion began on a moving
   bias. A short deck of the bias, both arrays, the mirror and the comparator with the switches held in
   conversion and EN falling (tt, outputs on 25 ohm and 1 pF) moved the OUTP current by -3.4 uA (2 mA range)
   and -2.1 uA (0.5 mA range), up to 4 LSB, still 0.25 uA off after 400 ns.

   Fix: the fixed part of VBC now mirrors its own 10 uA reference (VBQ, a copy of the VBP branch) instead of
   VBP, so nothing that is switched loads the array's bias lines. In the same deck the OUTP current then
   moved by 0.08 uA at most and was within 0.01 uA after 60 ns, in both ranges; the supply grows by 10 uA.
   Hand runs of the convert bench on the mended circuit (schematic, no mismatch) found no wrong code at tt
   (largest error 0.28 LSB in the 2 mA range and 0.45 LSB in the 0.5 mA range, from a raw file of the same
   deck) and none at fast (1,840 s of CPU). The enable_kick bench and row (a project row, at most 0.25 LSB)
   keep this case: the same core with EN falling gives 0.05 to 0.08 LSB at tt on the mended bias and 1.5 to
   4.7 LSB on the earlier one (signoff sim at tt, both ranges, -40 and 85 C). In the CI run of 4328c94
   the convert bench found no wrong code at tt, slow or fast, and enable_kick gave 0.048 to 0.097 LSB.

Open findings
-------------

MSB 256 step off by 0.7 LSB at fs, 0.5 mA
   A dac run at fs, 1.2 V, 27 C, 0.5 mA without mismatch (signoff sim of benches/long_runs.toml, the
   comparator and mirror before the integration phase) calibrated the 256 carry from +0.099 LSB raw to
   -0.705 LSB, with c_1 to c_4 = 0, -0.25, -1.0 and -1.25 LSB, where the array needs almost none. Its first
   attempt stopped on a time step too small after READY, and the two attempts did not search alike. The
   first (charge tolerance 1e-12) found 64 and 64 for MSB 128 and 63 and 64 for MSB 256, the second (1e-13)
   63 and 64, then 63 and 66, so the MSB 256 result moved by two codes (0.5 LSB) with the simulator's
   tolerance alone. A noiseless comparator that settles before it decides can move its result by one code
   at most that way, so near the balance the decisions at fs depended on what the tolerance changes, the
   mirror's residue after its 3 clocks or the comparator's memory of the previous decision. The first
   attempt's stop was traced in a raw file to node OUTP at 5.546 us, on the first drive-clock edge of a slow
   code window. There the bench clock's crossing fell inside a 1 ns step, so the bridge's edge came 0.8 ns
   after it, and the Newton iteration failed during that 100 ps edge. The second attempt carried the run.
   With the comparator's integration phase the same run gives 0.145 LSB at the 128 and 512 carries (raw
   0.101 LSB, corrections 0, -0.25, -0.25 and -0.75 LSB) in its first attempt, sf gives 0.010 and
   0.019 LSB and fs at 2 mA 0.044 LSB (signoff sim of make dac-crossed). The old comparator's memory is the
   likely cause, because the new one resets its inputs and gain nodes and integrates for a fixed time, but
   this was not isolated in a run of its own, and the time-step stop on OUTP is not mended.

Time steps too small in calibration
   Whole-circuit runs still stop now and then on a time step too small in calibration, with "cause
   unrecorded", after the last time point took over 1,400 Newton iterations. A raw file of the convert
   deck at slow, which stopped at 3.988 us in CI, showed the comparator latch regenerating in the MSB 256
   step, with DECIDE at 0.6 V. Four of the five failing points on record lay more than 1 ns (the
   largest step) before the next bench clock crossing, so a clock edge inside a rejected step does not
   explain them. The cause is not found. The runner's next
   attempt, with another charge tolerance, carries most runs; the convert bench's last attempt now uses a
   relative tolerance of 1e-4, with which the deck that had failed at 3.988 us ran on to 4.6 us (hand
   run), where trapezoidal integration also passed but leans decisions (see above). In the CI run of
   e73f0ad every convert part passed in its first attempt, and one dac run (slow, 0.5 mA, mismatch
   sample 1) needed a second. A convert attempt took 35 to 42 minutes of wall time in that run, so a part
   that needed all three would pass its 100-minute time-out and CI's budget; the cause of these failures
   still has to be found.

   With the new comparator they became common: with 1e-12 C the first attempt stopped in five of nine dac
   runs without mismatch (tt in both ranges, slow at 2 mA, sf at 0.5 mA and the product-count run), at
   2.4 to 4.0 us, and 1e-13 C then passed in each. Three of the four distinct points lay 0.6 to 1.1 ns
   after a decision's last edge, where the drive pulse rises and STROBE and LATCH fall, the fourth 2.8 ns
   after a capture edge, with "trouble with node" naming xcore.ina once. A raw file of the tt, 0.5 mA deck
   up to its stop at 2.537 us showed the comparator reset with the gain nodes 0.3 V apart and the drivers'
   clock falling in the same nanosecond, and no node out of its range. The same deck with every node saved
   from 2.536 us had run for 9 CPU-minutes without stopping, against 5 for the first, when it was ended,
   so the stop seems to depend on the step sequence itself. Every whole-circuit run now
   starts with 1e-13 C, about 25% more CPU than a passing 1e-12 C run.

   STROBE and LATCH now fall on the falling edge after the capture, half a clock before the drive pulse.
   With that controller (hand runs of signoff sim, all in their first attempt unless named) the convert
   bench at slow passed both parts (1,700 and 1,731 s of CPU, no wrong code) and power at tt gave
   2.9523 mW in 1,604 s, where both had needed three attempts in the CI run of 4fd2d24. The dac run at
   fast, 0.5 mA, mismatch sample 2 still stopped at 5.623 us, about 1.4 ns after a drive pulse rose and
   before the clock's falling crossing that ends it, and passed in its second attempt. The digital clock
   above showed the same edges sending Icarus back in time, so the stops that remain most likely come from
   a clock crossing inside a time step that ngspice rejects.

   With that controller, 1e-12 C first carried five of six dac runs in their first attempt (tt and slow in
   both ranges without mismatch, fast at 0.5 mA with samples 1 and 2) for 1,149 to 1,201 s of CPU each,
   about 17% less than with 1e-13 C; tt at 2 mA stopped at 4.884 us, 0.6 ns after STROBE and LATCH fell,
   and the convert bench's 2 mA part at tt stopped at 5.315 us. The dac bench now starts with 1e-12 C, the
   convert and power benches with 1e-13 C (hand runs of signoff sim).

Quarter-LSB decisions within the simulator's tolerance at 0.5 mA (open)
   In the CI run of 4fd2d24 the dac run at fast, 0.5 mA, mismatch sample 1 calibrated the 128 carry from
   +0.338 LSB raw to +0.553 LSB: the MSB 128 searches ended on 66 and 65 (delta -1 code) where the raw
   step asks for about +1.4 codes. The same deck, cut at 4.6 us, gave the same results with the default
   relative tolerance of 1e-3, and with 1e-4 it found MSB 64 at 65 and 64 (62 and 63 before) and MSB 128 at
   65 and 66, a delta of +1 code, which calibrates that carry to about 0.09 LSB. One trial code at 0.5 mA
   is 0.12 uA, about 0.2% of the 62 uA that each side carries in the MSB 128 step, and a relative
   tolerance of 1e-3 allows errors of that order in the mirror's currents, so the noiseless transient run
   itself decides a code or two wrong. The fs run with the earlier comparator moved by two codes with the
   charge tolerance in the same way. A tighter relative tolerance in calibration costs about 40% more CPU
   and does not fit CI's time as it stands, so this is open.

   The same deck cut at 4.6 us with a truncation tolerance trtol of 1 instead of 7 took exactly the same
   11,309 time points and made the same decisions, so in these runs the time step is never limited by the
   truncation error: it is set by the breakpoints of the bridges' edges, by Newton failures and by the
   1 ns print step, and the accuracy of a decision is that of the Newton iteration at each time point.
   With 1e-4 the edges took about twice the time points (18,549 accepted, 1,229 s against 804 s). With
   STROBE and LATCH falling after the capture the same run (signoff sim, whole deck) gave 0.650 LSB: 0.551
   at the 128 carry and 0.650 at the 256 carry, with c_1 to c_4 = -0.25, 0, -1.25 and -1.25 LSB;
   sample 2 gave 0.257 LSB. With a charge tolerance of 1e-12 C instead of 1e-13 C, which moves every time
   step, sample 1 gave 0.132 LSB and sample 2 again 0.257 LSB, and with a relative tolerance of 1e-4
   (hand run of ngspice on the 1e-13 C deck, 2,641 s of CPU) sample 1 gave 0.247 LSB, with c_1 to c_4 =
   0.25, 0, -1.5 and -1.0 LSB and the same raw DNL (1.738 LSB). So at this corner and range a noiseless run
   lands a code or two either way with the simulator's settings, and a single run's figure near 0.5 LSB
   says as much about the settings as about the circuit. The dac bench now starts with 1e-12 C (see "Time
   steps too small in calibration").

Start-up was longer than half the wait (closed)
   The startup bench settles in 814 to 835 ns at tt, slow and fast (CI) and 736 to 904 ns at the crossed
   corners, against 425 to 568 ns before the comparator and bias changed. The controller waited 240 clocks
   (1.2 us) after reset or a RANGE edge, less than twice the slow start-up. It now waits 400 clocks
   (2 us), twice the slowest start-up, and the benches' READY schedule follows it: READY rises 1223
   clocks after a release of reset in the benches' build. A test checks that scripts/stimulus.py takes
   the controller's parameters.

Decision noise at 0.5 mA (closed)
   The noise bench (a .noise run at the MSB 512 step, comparator in reset, input at CALA) gives 0.40 to
   0.50 LSB rms per decision at 0.5 mA and 0.17 to 0.18 LSB rms at 2 mA over tt, slow and fast (CI run of
   e73f0ad), integrating the input-referred density from 1 kHz up to 25 MHz, the noise bandwidth of the
   20 ns from strobe to capture. A per-device breakdown at tt, 0.5 mA came from separate hand runs of an
   earlier version of the deck with a 20 MHz window (0.445 LSB): there the mirror pairs gave 45 to 60% of
   the in-band noise and the comparator's reset switch 20 to 38%, at 1 kHz the flicker noise came from the
   mirror pairs (about 52%) and the comparator's sinks (about 44%), and the MSB sources gave 4 to 6%. At
   0.5 mA the mirror devices, sized for 1.2 mA, carry about 0.28 mA a side, so their current noise is high
   for the signal. In the same hand runs, leaving out the reset switch's noise (the switch is off while a
   decision integrates) gave 0.376 LSB, and also starting the integral at 1 MHz, where the swap of the two
   phases removes slower noise, gave 0.311 LSB. The budget needs the noise under
   about 0.07 LSB rms. The comparator's integration phase and the walk of 32 final decisions now bring
   the final decisions' sigma(delta) to 0.059 to 0.068 LSB at 0.5 mA; the noise of the offset and SUB
   searches, one decision per bit, is not estimated (see "Decision noise from .noise, as a decision sees it"
   and "Mirror noise near 2qI at 0.5 mA").
