* offset bench: input-referred offset of mirror and comparator in reset, at 31 uA and 1.1 mA common mode
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice

Vdd vdd 0 {vdd}

* VBP stand-in: bias diode fed by 10 uA
Ibp vbp 0 10u
XMBD vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u

* routed currents in mA: common mode per side, CALA minus CALB
Vcm cm 0 0.031
Vdif dif 0 0
Bcala cala 0 I = 1e-3*(v(cm) + 0.5*v(dif))
Bcalb calb 0 I = 1e-3*(v(cm) - 0.5*v(dif))

* enabled, comparator held in reset
Ren vdd en 1k
Rstb strobe 0 1k
Xmirror cala calb ina inb en vbp vdd 0 unasteer_mirror
Xcomp ina inb en strobe 0 0 0 0 0 decide vbp vdd 0 unasteer_comparator
Cdec decide 0 5f

.control
save v(ina) v(inb) v(dif)

* CALA minus CALB that balances INA and INB
dc vdif -0.1 0.1 0.0005
meas dc balance_31u when v(ina)=v(inb)
let low = 1000*balance_31u
* a vector lives in its sweep's plot, so carry it over as a variable
set low = $&low
alter vcm dc=1.1
dc vdif -0.1 0.1 0.0005
meas dc balance_1m1 when v(ina)=v(inb)
let offset_31u_ua = $low
let offset_1m1_ua = 1000*balance_1m1
let offset_ua = max(abs(offset_31u_ua), abs(offset_1m1_ua))
print offset_31u_ua offset_1m1_ua offset_ua
.endc
.end
