* offset bench: input-referred offset of mirror and comparator, found by decisions at 31 uA and 1.1 mA common mode
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice

Vdd vdd 0 {vdd}

* VBP stand-in: bias diode fed by 10 uA
Ibp vbp 0 10u
XMBD vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u

* routed currents in mA: common mode per side, CALA minus CALB in uA
.param cm=0.031 dif=0
Bcala cala 0 I = {1e-3*cm + 0.5e-6*dif}
Bcalb calb 0 I = {1e-3*cm - 0.5e-6*dif}
Ccala cala 0 0.5p
Ccalb calb 0 0.5p

* enabled from the start, one strobe at 20 ns, offset trim off
Ren vdd en 1k
Vstb stb_s 0 PWL(0 0 20n 0 20.1n {vdd})
Rstb stb_s strobe 1k
Xmirror cala calb ina inb en vbp vdd 0 unasteer_mirror
Xcomp ina inb en strobe 0 0 0 0 0 0 0 decide vbp vdd 0 unasteer_comparator
Cdec decide 0 5f

* The operating point at 1.1 mA needs these hints.
.nodeset v(cala)={vdd - 0.15} v(calb)={vdd - 0.15} v(ina)=0.25 v(inb)=0.25

.control
* CALA minus CALB at which DECIDE turns, by bisection over +-100 uA, 0.01 uA at the end
foreach level 0.031 1.1
  alterparam cm = $level
  set low = -100
  set high = 100
  repeat 14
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
  strcmp is_low $level 0.031
  if $is_low eq 0
    set offset_31u = $&found
  else
    set offset_1m1 = $&found
  end
end
let offset_31u_ua = $offset_31u
let offset_1m1_ua = $offset_1m1
let offset_ua = max(abs(offset_31u_ua), abs(offset_1m1_ua))
print offset_31u_ua offset_1m1_ua offset_ua
.endc
.end
