* mirror bench: copy ratio, copy gain and saturation margin from 31 uA to 1.1 mA, comparator in reset
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice

Vdd vdd 0 {vdd}

* VBP stand-in: bias diode fed by 10 uA
Ibp vbp 0 10u
XMBD vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u

* routed currents, equal on both sides, swept in mA by v(set)
* v(step) and v(skew) stay zero in the sweep and make the trial step of the transient
Vset set 0 0.031
Vstep step 0 PWL(0 0 20n 0 20.5n 1.069 70n 1.069 70.5n 0)
Vskew skew 0 PWL(0 0 1n 0 1.5n 1)
Bcala cala 0 I = 1e-3*(v(set) + v(step)) + 0.5e-6*v(skew)
Bcalb calb 0 I = 1e-3*(v(set) + v(step)) - 0.5e-6*v(skew)
* CALA and CALB carry both arrays' open calibration switches, the drawn array's wiring and the core's wire.
* The stability bench, which wires both arrays, prints that load as load_*_pf, at most 0.95 pF at the
* locked and crossed corners, and 1 pF stands in for it here.
Ccala cala 0 1p
Ccalb calb 0 1p

* enabled, comparator held in reset
Ren vdd en 1k
Rstb strobe 0 1k

* copies read through zero-volt sources
Xmirror cala calb ina_m inb_m en vbp vdd 0 unasteer_mirror
Vina ina_m ina 0
Vinb inb_m inb 0
Xcomp ina inb en strobe 0 0 0 0 0 0 0 0 decide vbp vdd 0 unasteer_comparator
Cdec decide 0 5f

.control
save v(set) v(vdd) v(cala) v(calb) v(xmirror.da) v(xmirror.db) v(xmirror.za) v(xmirror.zb) v(ina) v(inb) i(vina) i(vinb)
save @n.xmirror.xm2a.nsg13_lv_pmos[vsat] @n.xmirror.xm2b.nsg13_lv_pmos[vsat]
save @n.xmirror.xmca.nsg13_lv_pmos[vsat] @n.xmirror.xmcb.nsg13_lv_pmos[vsat]
save @n.xmirror.xm1a.nsg13_lv_pmos[vsat] @n.xmirror.xm1b.nsg13_lv_pmos[vsat]
dc vset 0.031 1.1 0.001
let iin = 1e-3*v(set)

* ratio and small-signal gain of each copy
let ratio_a = i(vina)/iin
let ratio_b = i(vinb)/iin
let copy_ratio_error_pct = 100*max(vecmax(abs(ratio_a - 1)), vecmax(abs(ratio_b - 1)))
let copy_gain = min(vecmin(deriv(i(vina))/1e-3), vecmin(deriv(i(vinb))/1e-3))

* saturation margin, PSP's vsat is Vds - Vdsat in the device's own sense
let margin_a = min(vecmin(@n.xmirror.xm2a.nsg13_lv_pmos[vsat]), vecmin(@n.xmirror.xmca.nsg13_lv_pmos[vsat]))
let margin_b = min(vecmin(@n.xmirror.xm2b.nsg13_lv_pmos[vsat]), vecmin(@n.xmirror.xmcb.nsg13_lv_pmos[vsat]))
let copy_sat_margin_mv = 1000*min(margin_a, margin_b)
let input_sat_margin_mv = 1000*min(vecmin(@n.xmirror.xm1a.nsg13_lv_pmos[vsat]), vecmin(@n.xmirror.xm1b.nsg13_lv_pmos[vsat]))

* input level against VDD
let cal_drop_max_mv = 1000*max(vecmax(v(vdd) - v(cala)), vecmax(v(vdd) - v(calb)))
let cal_drop_min_mv = 1000*min(vecmin(v(vdd) - v(cala)), vecmin(v(vdd) - v(calb)))
print copy_ratio_error_pct copy_gain copy_sat_margin_mv input_sat_margin_mv cal_drop_max_mv cal_drop_min_mv

* trial step 31 uA to 1.1 mA and back with 1 uA between the sides, settled once the copies' difference
* stays within 0.1 uA of its final value (the comparator is strobed 15 ns after the step)
tran 20p 120n
let split = i(vina) - i(vinb)
meas tran split_up find split at=69n
meas tran split_down find split at=119n
let error_up = abs(split - split_up)
let error_down = abs(split - split_down)
meas tran up_at when error_up=0.1e-6 cross=last from=20n to=69n
meas tran down_at when error_down=0.1e-6 cross=last from=70n to=119n
let step_up_ns = (up_at - 20n)*1e9
let step_down_ns = (down_at - 70n)*1e9
let step_settle_ns = max(step_up_ns, step_down_ns)
print step_up_ns step_down_ns step_settle_ns
.endc
.end
