* sources bench: bias and both arrays at full scale, group currents, ratio error g, headroom and bias power
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_msb_array.spice
.include ../analog/unasteer_lsb_array.spice
.option reltol=1e-4

* supply, reference and range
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
* the supply and ground, and the DC state is found without the drivers' latches.
XBIAS iref range vbn vbc vbp vddb 0 unasteer_bias
XMSB outp outn cala calb vbn vbc vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 unasteer_msb_array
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
let lsb = fs_ma * 1e-3 / 1024

* group currents in LSB, taken at the cascodes
let unit = vector(16)
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let unit[{$index}] = @n.xmsb.xu{$index}.xcas.nsg13_lv_nmos[ids] / lsb
end
let m0 = unit[0]
let m1 = unit[1] + unit[2]
let m2 = unit[3] + unit[4] + unit[5] + unit[6]
let m3 = unit[7] + unit[8] + unit[9] + unit[10] + unit[11] + unit[12] + unit[13] + unit[14]
let dm = unit[15]
foreach source l0 l1 l2 l3 l4 l5 k0 k1 ka s0 s1 s2 s3 su
  let i_{$source} = @n.xlsb.x{$source}.xcas.nsg13_lv_nmos[ids] / lsb
end
let lsbpath = i_l0 + i_l1 + i_l2 + i_l3 + i_l4 + i_l5 + i_k0 + i_k1 + i_ka

* g as the dac bench fits it: every MSB k is (1 + g) times its weight in LSB-path units
let ruler = lsbpath / 64
let fit = (64 * (m0 / ruler - 64) + 128 * (m1 / ruler - 128) + 256 * (m2 / ruler - 256) + 512 * (m3 / ruler - 512)) / (64 * 64 + 128 * 128 + 256 * 256 + 512 * 512)
let g_pct = fit * 100
let unit_error_pct = (mean(unit) - 64) / 64 * 100
let dummy_error_lsb = dm - lsbpath

* headroom of source and cascode (Vds - Vdsat), worst MSB unit and worst LSB source
let msb_source_margin_mv = 1e3
let msb_cascode_margin_mv = 1e3
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let msb_source_margin_mv = min(msb_source_margin_mv, @n.xmsb.xu{$index}.xsrc.nsg13_lv_nmos[vsat] * 1e3)
  let msb_cascode_margin_mv = min(msb_cascode_margin_mv, @n.xmsb.xu{$index}.xcas.nsg13_lv_nmos[vsat] * 1e3)
end
* A stack of four fingers saturates where one finger of four times the length does, so an LSB source
* is held to the Vdsat of an MSB finger at the same gate voltage.
let finger_vdsat = @n.xmsb.xu0.xsrc.nsg13_lv_nmos[vdss]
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
let com_v = v(xmsb.xu7.com)
let src_v = v(xmsb.xu7.src)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let bias_power_mw = -i(vddb) * supply * 1e3
let vbp_current_ua = i(vvbpcheck) * 1e6
print m0 m1 m2 m3 dm mean(unit)
print i_l0 i_l1 i_l2 i_l3 i_l4 i_l5 i_k0 i_k1 i_ka i_s0 i_s1 i_s2 i_s3 i_su
print lsbpath g_pct unit_error_pct dummy_error_lsb
print msb_source_margin_mv msb_cascode_margin_mv lsb_source_margin_mv lsb_cascode_margin_mv
print source_margin_mv cascode_margin_mv vbn_cascode_margin_mv
print out_v com_v src_v vbn_v vbc_v
print bias_power_mw vbp_current_ua
.endc
.end
