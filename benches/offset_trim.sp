* offset trim bench: input-referred shift of each OFS setting at 31 uA common mode, found by decisions
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice

Vdd vdd 0 {vdd}

* bias from the reference current, 2 mA range
IREF vdd iref 50u
RREF vdd iref 10meg
Vrange range_s 0 {vdd}
Rrange range_s range 1k
Xbias iref range vbn vbc vbp vdd 0 unasteer_bias
XCW_VBN vbn 0 cparasitic c=40f
XCW_VBC vbc 0 cparasitic c=40f
XCW_VBP vbp 0 cparasitic c=30f

* routed currents: 31 uA per side, CALA minus CALB in uA
.param dif=0
Bcala cala 0 I = {31e-6 + 0.5e-6*dif}
Bcalb calb 0 I = {31e-6 - 0.5e-6*dif}
* CALA and CALB carry both arrays' open calibration switches, the drawn array's wiring and the core's wire.
* The stability bench, which wires both arrays, prints that load as load_*_pf, at most 0.95 pF at the
* locked and crossed corners, and 1 pF stands in for it here.
Ccala cala 0 1p
Ccalb calb 0 1p

* trim setting through 1 kohm, held from the start
.param sign=1 code=0
Vsg sg_s 0 {sign*vdd}
Vo5 o5_s 0 {floor(code/32)*vdd}
Vo4 o4_s 0 {(floor(code/16) - 2*floor(code/32))*vdd}
Vo3 o3_s 0 {(floor(code/8) - 2*floor(code/16))*vdd}
Vo2 o2_s 0 {(floor(code/4) - 2*floor(code/8))*vdd}
Vo1 o1_s 0 {(floor(code/2) - 2*floor(code/4))*vdd}
Vo0 o0_s 0 {(code - 2*floor(code/2))*vdd}
Rsg sg_s sg 1k
Ro5 o5_s o5 1k
Ro4 o4_s o4 1k
Ro3 o3_s o3 1k
Ro2 o2_s o2 1k
Ro1 o1_s o1 1k
Ro0 o0_s o0 1k

* enabled from the start, STROBE at 20 ns, LATCH 15 ns later
Ren vdd en 1k
Vstb stb_s 0 PWL(0 0 20n 0 20.1n {vdd})
Rstb stb_s strobe 1k
Vlat lat_s 0 PWL(0 0 35n 0 35.1n {vdd})
Rlat lat_s latch 1k
Xmirror cala calb ina inb en vbp vdd 0 unasteer_mirror
Xcomp ina inb en strobe latch sg o5 o4 o3 o2 o1 o0 decide vbp vdd 0 unasteer_comparator
Cdec decide 0 5f

.control
* CALA minus CALB at which DECIDE turns, by bisection over +-40 uA, 0.02 uA at the end. With OFS_SIGN low
* only the settings that the figures use are run.
foreach sign 1 0
  if $sign = 1
    set settings = ( 0 1 2 4 8 16 32 63 )
  else
    set settings = ( 1 63 )
  end
  foreach code $settings
    alterparam sign = $sign
    alterparam code = $code
    set low = -40
    set high = 40
    repeat 12
      let middle = ($low + $high)/2
      alterparam dif = $&middle
      reset
      tran 0.1n 45n
      let decided = v(decide)[length(v(decide)) - 1]/v(vdd)[0]
      if decided > 0.5
        set high = $&middle
      else
        set low = $&middle
      end
      destroy $curplot
    end
    let found = ($low + $high)/2
    set balance_{$sign}_{$code} = $&found
  end
end

* a setting on A's side lowers the CALA excess needed to turn DECIDE, so its shift is the drop
let zero = $balance_1_0
let trim_a1_ua = zero - $balance_1_1
let trim_a2_ua = zero - $balance_1_2
let trim_a4_ua = zero - $balance_1_4
let trim_a8_ua = zero - $balance_1_8
let trim_a16_ua = zero - $balance_1_16
let trim_a32_ua = zero - $balance_1_32
let trim_a63_ua = zero - $balance_1_63
let trim_b63_ua = zero - $balance_0_63
let trim_b1_ua = zero - $balance_0_1
* the step onto each bit, from all lower bits set to that bit alone
let step_2 = trim_a2_ua - trim_a1_ua
let step_4 = trim_a4_ua - (trim_a2_ua + trim_a1_ua)
let step_8 = trim_a8_ua - (trim_a4_ua + trim_a2_ua + trim_a1_ua)
let step_16 = trim_a16_ua - (trim_a8_ua + trim_a4_ua + trim_a2_ua + trim_a1_ua)
let step_32 = trim_a32_ua - (trim_a16_ua + trim_a8_ua + trim_a4_ua + trim_a2_ua + trim_a1_ua)
let trim_step_max_ua = max(max(max(trim_a1_ua, step_2), max(step_4, step_8)), max(step_16, step_32))
let trim_step_min_ua = min(min(min(trim_a1_ua, step_2), min(step_4, step_8)), min(step_16, step_32))
let trim_range_ua = min(trim_a63_ua, -trim_b63_ua)
print trim_a1_ua trim_a2_ua trim_a4_ua trim_a8_ua trim_a16_ua trim_a32_ua trim_a63_ua trim_b1_ua trim_b63_ua
print trim_step_max_ua trim_step_min_ua trim_range_ua
.endc
.end
