* calibration level bench: shift of delta between the CALA and CALB level of the MSB 512 step and the output level
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_msb_array.spice
.include ../analog/unasteer_lsb_array.spice
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice
.option reltol=1e-4

* supply, reference and range
* 2 mA unless signoff's parameter line sets the range; every run prints fs_ma first
.param full_scale_ma=2
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 10meg
VRANGE range_s 0 {full_scale_ma > 1 ? vdd : 0}
RRANGE range_s range 1k
VFS fs 0 {full_scale_ma}

* line terminations
RLP vdd outp 25
CLP outp 0 1p
RLN vdd outn 25
CLN outn 0 1p

* The array's calibration lines reach the mirror through RMA and RMB, or are forced by VFA and VFB
* through RFA and RFB. The control section swaps the two by altering the resistors.
VMA cala_m cala 0
VMB calb_m calb 0
RMA cala_m cala_mirror 1m
RMB calb_m calb_mirror 1m
VFA cala_f 0 {vdd}
VFB calb_f 0 {vdd}
RFA cala_f cala 1t
RFB calb_f calb 1t

* MSB 512 step, phase A: MSB 512 on CALA, the dummy and the lower MSBs on CALB, LSB 32 of the trial
* sources on CALA and the rest of the LSB array on CALB, CALDAC and SUBDAC on OUTN. A driver holds a
* static code at its rails, so the switch gates are tied to the supply and ground.
XBIAS iref range vbn vbc vbp vdd 0 unasteer_bias
XMSB outp outn cala calb vbn vbc
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 vdd 0 0 0 0 vdd 0 unasteer_msb_array
XLSB outp outn cala calb vbn vbc
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 vdd 0
+ 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 unasteer_lsb_array

* mirror and comparator enabled, comparator in reset
REN vdd en 1k
RSTB strobe 0 1k
XMIR cala_mirror calb_mirror ina inb en vbp vdd 0 unasteer_mirror
XCMP ina inb en strobe strobe 0 0 0 0 0 0 0 decide vbp vdd 0 unasteer_comparator
CDEC decide 0 5f

* wiring between the blocks
XCW_OUTP outp 0 cparasitic c=80f
XCW_OUTN outn 0 cparasitic c=80f
XCW_CALA cala 0 cparasitic c=60f
XCW_CALB calb 0 cparasitic c=60f
XCW_VBN vbn 0 cparasitic c=40f
XCW_VBC vbc 0 cparasitic c=40f
XCW_VBP vbp 0 cparasitic c=30f

.control
op
let fs_ma = v(fs)
print fs_ma
let supply = v(vdd)
let lsb = v(fs) * 1e-3 / 1024
set supply_value = $&supply
set lsb_value = $&lsb

* level the mirror holds, loaded by the arrays
let cala_v = v(cala)
let calb_v = v(calb)
let cala_drop_mv = (supply - cala_v) * 1e3
let calb_drop_mv = (supply - calb_v) * 1e3
let out_v = supply - 25 * v(fs) * 1e-3
let out_drop_mv = (supply - out_v) * 1e3
print cala_drop_mv calb_drop_mv out_drop_mv
set cala_value = $&cala_v
set calb_value = $&calb_v
set out_value = $&out_v

* Each line's current less its trial sources, read at their cascodes, gives X on CALA and R on CALB.
alter rma = 1t
alter rmb = 1t
alter rfa = 1m
alter rfb = 1m
alter vfa = $cala_value
alter vfb = $calb_value
op
let x_cal = -i(vfa) - @n.xlsb.xl5.xcas.nsg13_lv_nmos[ids]
let r_cal = -i(vfb) - @n.xlsb.xl0.xcas.nsg13_lv_nmos[ids] - @n.xlsb.xl1.xcas.nsg13_lv_nmos[ids] - @n.xlsb.xl2.xcas.nsg13_lv_nmos[ids] - @n.xlsb.xl3.xcas.nsg13_lv_nmos[ids] - @n.xlsb.xl4.xcas.nsg13_lv_nmos[ids]
set x_cal_value = $&x_cal
set r_cal_value = $&r_cal
alter vfa = $out_value
alter vfb = $out_value
op
let x_out = -i(vfa) - @n.xlsb.xl5.xcas.nsg13_lv_nmos[ids]
let r_out = -i(vfb) - @n.xlsb.xl0.xcas.nsg13_lv_nmos[ids] - @n.xlsb.xl1.xcas.nsg13_lv_nmos[ids] - @n.xlsb.xl2.xcas.nsg13_lv_nmos[ids] - @n.xlsb.xl3.xcas.nsg13_lv_nmos[ids] - @n.xlsb.xl4.xcas.nsg13_lv_nmos[ids]

* shift of delta, X against R
let x_shift_lsb = ($x_cal_value - x_out) / $lsb_value
let r_shift_lsb = ($r_cal_value - r_out) / $lsb_value
let cal_shift_lsb = x_shift_lsb - r_shift_lsb
let x_lsb = x_out / $lsb_value
let r_lsb = r_out / $lsb_value
print x_lsb r_lsb x_shift_lsb r_shift_lsb
print cal_shift_lsb
.endc
.end
