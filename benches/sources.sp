* sources bench: bias and both arrays at full scale, group currents, ratio error g, headroom and bias power
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_msb_array.spice
.include ../analog/unasteer_lsb_array.spice
.option reltol=1e-4

* supply, reference and range
* 2 mA unless signoff's parameter line sets the range; every run prints fs_ma first
.param full_scale_ma=2
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 10meg
VRANGE range_s 0 {full_scale_ma > 1 ? vdd : 0}
RRANGE range_s range 1k
VFS fs 0 {full_scale_ma}

* line terminations, and the mirror inputs on the calibration lines, which carry no current here
VMP vdd outp_r 0
RLP outp_r outp 25
CLP outp 0 1p
VMN vdd outn_r 0
RLN outn_r outn 25
CLN outn 0 1p
RCALA vdd cala 120
RCALB vdd calb 120

* Every source is on OUTP. A driver holds a static code at its rails, so the switch gates are tied to
* the supply and ground, and the DC state is found without the drivers' latches. The MSB gates have
* sources of their own, so that each MSB group can be steered to OUTN and its current read there; the
* extracted array has no device inside it to probe.
XBIAS iref range vbn vbc vbp vddb 0 unasteer_bias
VSP0 sp0 0 {vdd}
VSN0 sn0 0 0
VSP1 sp1 0 {vdd}
VSN1 sn1 0 0
VSP2 sp2 0 {vdd}
VSN2 sn2 0 0
VSP3 sp3 0 {vdd}
VSN3 sn3 0 0
VSPD spd 0 {vdd}
VSND snd 0 0
XMSB outp outn cala calb vbn vbc sp0 sn0 0 0 sp1 sn1 0 0 sp2 sn2 0 0 sp3 sn3 0 0 spd snd 0 0 0 unasteer_msb_array

* Replicas of an MSB source and cascode for their Vdsat, at the gate voltages and terminal voltages of
* MSB 64 (XU0) and the dummy (XU15), the two units whose inner nodes keep their names after extraction.
* The controlled sources are bench probes only.
EREPS0 reps0 0 xmsb.xu0.src 0 1
XREPS0 reps0 vbn 0 0 sg13_lv_nmos w=24u l=2.5u ng=16
EREPC0 repc0 0 xmsb.xu0.com 0 1
XREPC0 repc0 vbc reps0 0 sg13_lv_nmos w=32u l=0.3u ng=4
EREPS15 reps15 0 xmsb.xu15.src 0 1
XREPS15 reps15 vbn 0 0 sg13_lv_nmos w=24u l=2.5u ng=16
EREPC15 repc15 0 xmsb.xu15.com 0 1
XREPC15 repc15 vbc reps15 0 sg13_lv_nmos w=32u l=0.3u ng=4
XLSB outp outn cala calb vbn vbc
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 unasteer_lsb_array

* VBP load check
XVBPCHECK vbpcheck vbp vdd vdd sg13_lv_pmos w=2u l=1u
VVBPCHECK vbpcheck 0 0.6

.control
op
let supply = v(vdd)
let fs_ma = v(fs)
print fs_ma
let lsb = fs_ma * 1e-3 / 1024

* LSB-array currents in LSB, taken at the cascodes
foreach source l0 l1 l2 l3 l4 l5 k0 k1 ka s0 s1 s2 s3 su
  let i_{$source} = @n.xlsb.x{$source}.xcas.nsg13_lv_nmos[ids] / lsb
end
let lsbpath = i_l0 + i_l1 + i_l2 + i_l3 + i_l4 + i_l5 + i_k0 + i_k1 + i_ka

* headroom of source and cascode (Vds - Vdsat), worse of the two named MSB units and worst LSB source
let msb_source_margin_mv = min(@n.xreps0.nsg13_lv_nmos[vsat], @n.xreps15.nsg13_lv_nmos[vsat]) * 1e3
let msb_cascode_margin_mv = min(@n.xrepc0.nsg13_lv_nmos[vsat], @n.xrepc15.nsg13_lv_nmos[vsat]) * 1e3
* A stack of four fingers saturates where one finger of four times the length does, so an LSB source
* is held to the Vdsat of an MSB finger at the same gate voltage.
let finger_vdsat = @n.xreps0.nsg13_lv_nmos[vdss]
let lsb_source_margin_mv = 1e3
let lsb_cascode_margin_mv = 1e3
foreach source l0 l1 l2 l3 l4 l5 k0 k1 ka s0 s1 s2 s3 su
  let lsb_source_margin_mv = min(lsb_source_margin_mv, (v(xlsb.x{$source}.src) - finger_vdsat) * 1e3)
  let lsb_cascode_margin_mv = min(lsb_cascode_margin_mv, @n.xlsb.x{$source}.xcas.nsg13_lv_nmos[vsat] * 1e3)
end
let source_margin_mv = min(msb_source_margin_mv, lsb_source_margin_mv)
let cascode_margin_mv = min(msb_cascode_margin_mv, lsb_cascode_margin_mv)
let vbn_cascode_margin_mv = @n.xbias.xcd.nsg13_lv_nmos[vsat] * 1e3

* levels and bias power
let out_v = v(outp)
let com_v = v(xmsb.xu0.com)
let src_v = v(xmsb.xu0.src)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let bias_power_mw = -i(vddb) * supply * 1e3
let vbp_current_ua = i(vvbpcheck) * 1e6

* MSB group currents in LSB: each group in turn is steered to OUTN, the rest stay on OUTP
set base_plot = $curplot
set supply_value = $&supply
set lsb_value = $&lsb
foreach group 0 1 2 3 d
  alter vsp{$group} = 0
  alter vsn{$group} = $supply_value
  op
  let group_current = i(vmn) / $lsb_value
  set m{$group}_value = $&group_current
  alter vsp{$group} = $supply_value
  alter vsn{$group} = 0
end
setplot $base_plot
let m0 = $m0_value
let m1 = $m1_value
let m2 = $m2_value
let m3 = $m3_value
let dm = $md_value

* g as the dac bench fits it: every MSB k is (1 + g) times its weight in LSB-path units
let ruler = lsbpath / 64
let fit = (64 * (m0 / ruler - 64) + 128 * (m1 / ruler - 128) + 256 * (m2 / ruler - 256) + 512 * (m3 / ruler - 512)) / (64 * 64 + 128 * 128 + 256 * 256 + 512 * 512)
let g_pct = fit * 100
let unit_error_pct = ((m0 + m1 + m2 + m3 + dm) / 16 - 64) / 64 * 100
let dummy_error_lsb = dm - lsbpath

print m0 m1 m2 m3 dm
print i_l0 i_l1 i_l2 i_l3 i_l4 i_l5 i_k0 i_k1 i_ka i_s0 i_s1 i_s2 i_s3 i_su
print lsbpath g_pct unit_error_pct dummy_error_lsb
print msb_source_margin_mv msb_cascode_margin_mv lsb_source_margin_mv lsb_cascode_margin_mv
print source_margin_mv cascode_margin_mv vbn_cascode_margin_mv
print out_v com_v src_v vbn_v vbc_v
print bias_power_mw vbp_current_ua
.endc
.end
