* comparator bench: mirror and comparator, resolve time, ties and input resistance
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice

* supplies, split to read each block's current
Vddm vddm 0 {vdd}
Vddc vddc 0 {vdd}
Vddf vddf 0 {vdd}
Vref vdd 0 {vdd}

* bias from the reference current, 2 mA range
IREF vdd iref 50u
RREF vdd iref 10meg
Vrange range_s 0 {vdd}
Rrange range_s range 1k
Xbias iref range vbn vbc vbp vdd 0 unasteer_bias
XCW_VBN vbn 0 cparasitic c=40f
XCW_VBC vbc 0 cparasitic c=40f
XCW_VBP vbp 0 cparasitic c=30f

* array side of the mirror: common-mode and differential current
Bcma cala 0 I = 1e-6*(v(cm) + 0.5*v(dif))
Bcmb calb 0 I = 1e-6*(v(cm) - 0.5*v(dif))
* CALA and CALB carry both arrays' open calibration switches, the drawn array's wiring and the core's wire.
* The stability bench, which wires both arrays, prints that load as load_*_pf, at most 0.95 pF at the
* locked and crossed corners, and 1 pF stands in for it here.
Ccala cala 0 1p
Ccalb calb 0 1p

* logic inputs through 1 kohm
Ven en_s 0 PWL(0 0 5n 0 5.1n {vdd})
Ren en_s en 1k
Rstb stb_s strobe 1k
Rlat lat_s latch 1k
Rclk clk_s clk 1k

* devices under test, DECIDE captured as in the top
Xmirror cala calb ina inb en vbp vddm 0 unasteer_mirror
Xcomp ina inb en strobe latch 0 0 0 0 0 0 0 decide vbp vddc 0 unasteer_comparator
Xcapture q clk decide vddf vddf 0 sg13g2_dfrbpq_1

* input resistance: a second comparator held integrating (STROBE high, LATCH low) on ideal inputs, its
* common mode 31 uA and then 1.1 mA, with a difference of +-0.25 uA
Bria vdd ina_r I = 1e-6*(v(cm_r) + 0.5*v(dif_r))
Brib vdd inb_r I = 1e-6*(v(cm_r) - 0.5*v(dif_r))
Cria ina_r 0 0.5p
Crib inb_r 0 0.5p
Rrhi vdd strobe_r 1k
Rrlo latch_r 0 1k
Xrin ina_r inb_r en strobe_r latch_r 0 0 0 0 0 0 0 decide_r vbp vdd 0 unasteer_comparator
Cdr decide_r 0 5f

* checking: a wrong rail at capture adds 1000 ns to the case's time
Bbad bad 0 V = v(exp) > 0.75 ? (v(decide) < 0.5*v(vdd) ? 1 : 0) : (v(exp) < 0.25 ? (v(decide) > 0.5*v(vdd) ? 1 : 0) : (abs(v(decide) - 0.5*v(vdd)) < 0.4*v(vdd) ? 1 : 0))
Blate late 0 V = v(bad)*(time*1e9 - v(tsn))
Bdist dist 0 V = abs(v(decide) - 0.5*v(vdd))
Rbad bad 0 1meg
Rlate late 0 1meg
Rdist dist 0 1meg

* sources, transient and measures of the cases
.include benches/comparator_stimulus.inc
.save v(decide) v(ina) v(inb) v(cala) v(calb) v(strobe) v(latch) v(bad) v(late) v(dist) v(vdd) v(q) i(vddm) i(vddc)
.save v(ina_r) v(inb_r)
.end
