* driver hold bench: one gated clock pulse, then the latches hold for 145 ns (about three decisions)
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_driver.spice

* supply, reference and range
VSUP vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 10meg
VRANGE range_s 0 {vdd}
RRANGE range_s range 1k

* Four phases of 150 ns, each with new D and CAL on the edge that passes one gated pulse:
* (D, CAL) = (1, 0), (0, 0), (1, 1), (0, 1), so every pulse flips the held node.
VCLK clk_s 0 pwl(0 0
+ 10n 0 10.1n {vdd} 12.5n {vdd} 12.6n 0
+ 160n 0 160.1n {vdd} 162.5n {vdd} 162.6n 0
+ 310n 0 310.1n {vdd} 312.5n {vdd} 312.6n 0
+ 460n 0 460.1n {vdd} 462.5n {vdd} 462.6n 0)
RCLK clk_s clk 1k
VD d_s 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0 310n 0 310.1n {vdd} 460n {vdd} 460.1n 0)
RD d_s d 1k
VCAL cal_s 0 pwl(0 0 310n 0 310.1n {vdd})
RCAL cal_s cal 1k

* driver clock as in the core
XCKINV clkb_a clk vdd 0 sg13g2_inv_4
XCKBUF clkb clkb_a vdd 0 sg13g2_buf_8
XCWCK clkb 0 cparasitic c=60f

* MSB 512 driver and the smallest driver, each behind its core input buffers
XBD_M3 bd_m3 d vdd 0 sg13g2_buf_1
XBC_M3 bc_m3 cal vdd 0 sg13g2_buf_1
XDRV_M3 bd_m3 bc_m3 clkb sp_m3 sn_m3 sa_m3 sb_m3 vdd 0 unasteer_driver size=8
XBD_L2 bd_l2 d vdd 0 sg13g2_buf_1
XBC_L2 bc_l2 cal vdd 0 sg13g2_buf_1
XDRV_L2 bd_l2 bc_l2 clkb sp_l2 sn_l2 sa_l2 sb_l2 vdd 0 unasteer_driver size=0.1

* switch quads: the eight MSB 512 units, and LSB 4 (the largest load of a size 0.1 driver)
* Sizes and wire loads are copied from the array schematics, so keep them in step. The eight units share
* one COM here, which leaves the gate load as it is and saves most of the array's devices.
XBIAS iref range vbn vbc vbp vdd 0 unasteer_bias
XSRC_M3 src_m3 vbn 0 0 sg13_lv_nmos w=24u l=2.5u ng=16 m=8
XCAS_M3 com_m3 vbc src_m3 0 sg13_lv_nmos w=32u l=0.3u ng=4 m=8
XSWP_M3 outp sp_m3 com_m3 0 sg13_lv_nmos w=48u l=0.13u ng=6 m=8
XSWN_M3 outn sn_m3 com_m3 0 sg13_lv_nmos w=48u l=0.13u ng=6 m=8
XSWA_M3 cala sa_m3 com_m3 0 sg13_lv_nmos w=48u l=0.13u ng=6 m=8
XSWB_M3 calb sb_m3 com_m3 0 sg13_lv_nmos w=48u l=0.13u ng=6 m=8
XCWC_M3 com_m3 0 cparasitic c=48f
XCWS_M3 src_m3 0 cparasitic c=32f
XCWP_M3 sp_m3 0 cparasitic c=36f
XCWN_M3 sn_m3 0 cparasitic c=36f
XCWA_M3 sa_m3 0 cparasitic c=36f
XCWB_M3 sb_m3 0 cparasitic c=36f
XSRC1_L2 src1_l2 vbn 0 0 sg13_lv_nmos w=6u l=2.5u ng=4
XSRC2_L2 src2_l2 vbn src1_l2 0 sg13_lv_nmos w=6u l=2.5u ng=4
XSRC3_L2 src3_l2 vbn src2_l2 0 sg13_lv_nmos w=6u l=2.5u ng=4
XSRC4_L2 src_l2 vbn src3_l2 0 sg13_lv_nmos w=6u l=2.5u ng=4
XCAS_L2 com_l2 vbc src_l2 0 sg13_lv_nmos w=4u l=0.3u
XSWP_L2 outp sp_l2 com_l2 0 sg13_lv_nmos w=6u l=0.13u
XSWN_L2 outn sn_l2 com_l2 0 sg13_lv_nmos w=6u l=0.13u
XSWA_L2 cala sa_l2 com_l2 0 sg13_lv_nmos w=6u l=0.13u
XSWB_L2 calb sb_l2 com_l2 0 sg13_lv_nmos w=6u l=0.13u
XCWC_L2 com_l2 0 cparasitic c=2f

* line terminations
* The mirror inputs hold CALA and CALB about 0.12 V below VDD at the MSB 512 current, so 120 ohm stands in.
RLP vdd outp 25
CLP outp 0 1p
RLN vdd outn 25
CLN outn 0 1p
RCA vdd cala 120
RCB vdd calb 120

.tran 5n 610n
.save v(vdd) v(clkb) v(sp_m3) v(sn_m3) v(sa_m3) v(sb_m3) v(sp_l2) v(sn_l2) v(sa_l2) v(sb_l2)
+ v(xdrv_m3.dmb) v(xdrv_l2.dmb)
.control
run

* hold windows, from 1.5 ns after the retiming edge to the next data edge
let supply = vecmax(v(vdd))
let starts = vector(4) * 150n + 14.1n
let ends = vector(4) * 150n + 160n

* expected levels per phase, 1 = high
compose want_sp values 1 0 0 0
compose want_sn values 0 1 0 0
compose want_sa values 0 0 1 0
compose want_sb values 0 0 0 1
compose want_dmb values 0 1 0 1

* droop is the farthest a node gets from its rail during a hold
let droop_sp_mv = 0
let droop_sn_mv = 0
let droop_sa_mv = 0
let droop_sb_mv = 0
let droop_dmb_mv = 0
let held_drift_mv = 0
foreach driver m3 l2
  foreach node sp sn sa sb
    let v_{$node}_{$driver} = v({$node}_{$driver})
  end
  let v_dmb_{$driver} = v(xdrv_{$driver}.dmb)
  let phase = 0
  while phase < 4
    let inside = (time ge starts[phase]) and (time le ends[phase])
    foreach node sp sn sa sb dmb
      let wave = v_{$node}_{$driver}
      let high = want_{$node}[phase]
      if high > 0
        let droop = supply - vecmin(wave + (1 - inside) * 10)
      else
        let droop = vecmax(wave * inside - (1 - inside) * 10)
      end
      let droop_{$node}_mv = max(droop_{$node}_mv, droop * 1000)
    end

    * leakage alone: how far the held node moves toward the other rail after the retiming kick
    * A node kicked past its rail relaxes back to it, which is not counted.
    let index = 0
    while time[index] lt starts[phase]
      let index = index + 1
    end
    let first = v_dmb_{$driver}[index]
    if want_dmb[phase] > 0
      let drift = min(first, supply) - vecmin(v_dmb_{$driver} + (1 - inside) * 10)
    else
      let drift = vecmax(v_dmb_{$driver} * inside - (1 - inside) * 10) - max(first, 0)
    end
    let held_drift_mv = max(held_drift_mv, drift * 1000)
    let phase = phase + 1
  end
end
let droop_held_mv = droop_dmb_mv

* a node past mid supply has lost its state
let droop_mv = max(max(max(droop_sp_mv, droop_sn_mv), max(droop_sa_mv, droop_sb_mv)), droop_held_mv)
let wrong_state = 0
if droop_mv > supply * 500
  let wrong_state = 1
end
print droop_sp_mv droop_sn_mv droop_sa_mv droop_sb_mv droop_held_mv held_drift_mv droop_mv wrong_state
.endc
.end
