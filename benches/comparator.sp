* comparator bench: mirror and comparator, resolve time and ties
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice

* supplies, split to read each block's current
Vddm vddm 0 {vdd}
Vddc vddc 0 {vdd}
Vddf vddf 0 {vdd}
Vref vdd 0 {vdd}

* VBP stand-in: bias diode fed by 10 uA
Ibp vbp 0 10u
XMBD vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u

* array side of the mirror: common-mode and differential current, switch-drain load
Bcma cala 0 I = 1e-6*(v(cm) + 0.5*v(dif))
Bcmb calb 0 I = 1e-6*(v(cm) - 0.5*v(dif))
Ccala cala 0 0.5p
Ccalb calb 0 0.5p

* logic inputs through 1 kohm
Ven en_s 0 PWL(0 0 5n 0 5.1n {vdd})
Ren en_s en 1k
Rstb stb_s strobe 1k
Rclk clk_s clk 1k

* devices under test, DECIDE captured as in the top
Xmirror cala calb ina inb en vbp vddm 0 unasteer_mirror
Xcomp ina inb en strobe 0 0 0 0 0 0 0 decide vbp vddc 0 unasteer_comparator
Xcapture q clk decide vddf vddf 0 sg13g2_dfrbpq_1

* checking: a wrong rail at capture adds 1000 ns to the case's time
Bbad bad 0 V = v(exp) > 0.75 ? (v(decide) < 0.5*v(vdd) ? 1 : 0) : (v(exp) < 0.25 ? (v(decide) > 0.5*v(vdd) ? 1 : 0) : (abs(v(decide) - 0.5*v(vdd)) < 0.4*v(vdd) ? 1 : 0))
Blate late 0 V = v(bad)*(time*1e9 - v(tsn))
Bdist dist 0 V = abs(v(decide) - 0.5*v(vdd))
Rbad bad 0 1meg
Rlate late 0 1meg
Rdist dist 0 1meg

* sources, transient and measures of the cases
.include benches/comparator_stimulus.inc
.save v(decide) v(ina) v(inb) v(cala) v(calb) v(strobe) v(bad) v(late) v(dist) v(vdd) v(q) i(vddm) i(vddc)
.end
