* offset bench: input-referred offset of mirror and comparator, found by decisions at 31 uA and 1.1 mA common mode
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

* routed currents in mA: common mode per side, CALA minus CALB in uA
.param cm=0.031 dif=0 dif_c=0
Bcala cala 0 I = {1e-3*cm + 0.5e-6*dif}
Bcalb calb 0 I = {1e-3*cm - 0.5e-6*dif}
* CALA and CALB carry both arrays' open calibration switches, the drawn array's wiring and the core's wire.
* The stability bench, which wires both arrays, prints that load as load_*_pf, at most 0.95 pF at the
* locked and crossed corners, and 1 pF stands in for it here.
Ccala cala 0 1p
Ccalb calb 0 1p

* A second comparator takes the same currents straight into its inputs, for its own share of the offset.
Bina vdd ina_c I = {1e-3*cm + 0.5e-6*dif_c}
Binb vdd inb_c I = {1e-3*cm - 0.5e-6*dif_c}
Cina ina_c 0 0.5p
Cinb inb_c 0 0.5p

* enabled from the start, STROBE at 20 ns, LATCH 15 ns later, offset trim off
Ren vdd en 1k
Vstb stb_s 0 PWL(0 0 20n 0 20.1n {vdd})
Rstb stb_s strobe 1k
Vlat lat_s 0 PWL(0 0 35n 0 35.1n {vdd})
Rlat lat_s latch 1k
Xmirror cala calb ina inb en vbp vdd 0 unasteer_mirror
Xcomp ina inb en strobe latch 0 0 0 0 0 0 0 decide vbp vdd 0 unasteer_comparator
Cdec decide 0 5f
Xalone ina_c inb_c en strobe latch 0 0 0 0 0 0 0 decide_c vbp vdd 0 unasteer_comparator
Cdecc decide_c 0 5f

* The operating point at 1.1 mA needs these hints.
.nodeset v(cala)={vdd - 0.15} v(calb)={vdd - 0.15} v(ina)=0.3 v(inb)=0.3 v(ina_c)=0.3 v(inb_c)=0.3

.control
* CALA minus CALB at which DECIDE turns, by bisection over +-100 uA, 0.01 uA at the end; the comparator
* alone is bisected in the same runs
foreach level 0.031 1.1
  alterparam cm = $level
  set low = -100
  set high = 100
  set low_c = -100
  set high_c = 100
  repeat 14
    let middle = ($low + $high)/2
    let middle_c = ($low_c + $high_c)/2
    alterparam dif = $&middle
    alterparam dif_c = $&middle_c
    reset
    tran 0.1n 45n
    let decided = v(decide)[length(v(decide)) - 1]/v(vdd)[0]
    let decided_c = v(decide_c)[length(v(decide_c)) - 1]/v(vdd)[0]
    if decided > 0.5
      set high = $&middle
    else
      set low = $&middle
    end
    if decided_c > 0.5
      set high_c = $&middle_c
    else
      set low_c = $&middle_c
    end
    destroy $curplot
  end
  let found = ($low + $high)/2
  let found_c = ($low_c + $high_c)/2
  strcmp is_low $level 0.031
  if $is_low eq 0
    set offset_31u = $&found
    set offset_c_31u = $&found_c
  else
    set offset_1m1 = $&found
    set offset_c_1m1 = $&found_c
  end
end
let offset_31u_ua = $offset_31u
let offset_1m1_ua = $offset_1m1
let offset_ua = max(abs(offset_31u_ua), abs(offset_1m1_ua))
let offset_shift_ua = offset_1m1_ua - offset_31u_ua
let comparator_offset_31u_ua = $offset_c_31u
let comparator_offset_1m1_ua = $offset_c_1m1
let comparator_offset_ua = max(abs(comparator_offset_31u_ua), abs(comparator_offset_1m1_ua))
print offset_31u_ua offset_1m1_ua offset_ua offset_shift_ua
print comparator_offset_31u_ua comparator_offset_1m1_ua comparator_offset_ua
.endc
.end
