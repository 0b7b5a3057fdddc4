* unasteer sources: bias and both arrays at full scale, group currents, ratio error g and headroom
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_msb_array.spice
.include ../analog/unasteer_lsb_array.spice
.option reltol=1e-4

* supply, reference and range (rangeset 1 = 2 mA, 0 = 0.5 mA)
.param rangeset=1
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1Meg
VRANGE rangein 0 {vdd*rangeset}
RRANGE rangein range 1k

* output loads, and the mirror inputs on the calibration lines, which carry no current here
RLOADP vdd outp 25
CLOADP outp 0 1p
RLOADN vdd outn 25
CLOADN outn 0 1p
RCALA vdd cala 120
RCALB vdd calb 120

* every group steered to OUTP
X1 iref range vbn vbc vbp vddb 0 unasteer_bias
X2 outp outn cala calb vbn vbc vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 unasteer_msb_array
X3 outp outn cala calb vbn vbc
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 unasteer_lsb_array

* VBP check device
XVBPCHECK vbpcheck vbp vdd vdd sg13_lv_pmos w=2u l=1u
VVBPCHECK vbpcheck 0 0.6

.control
set num_threads=1
op
let vsupply = v(vdd)
let lsb = 0.5e-3/1024
if v(range) > vsupply/2
  let lsb = 2e-3/1024
end

* group currents in LSB, taken at the cascodes
let m0 = @n.x2.xu0.xcas.nsg13_lv_nmos[ids]/lsb
let m1 = (@n.x2.xu1.xcas.nsg13_lv_nmos[ids] + @n.x2.xu2.xcas.nsg13_lv_nmos[ids])/lsb
let m2 = (@n.x2.xu3.xcas.nsg13_lv_nmos[ids] + @n.x2.xu4.xcas.nsg13_lv_nmos[ids] + @n.x2.xu5.xcas.nsg13_lv_nmos[ids] + @n.x2.xu6.xcas.nsg13_lv_nmos[ids])/lsb
let m3 = 0
let units = m0 + m1 + m2
foreach unit 7 8 9 10 11 12 13 14
  let m3 = m3 + @n.x2.xu{$unit}.xcas.nsg13_lv_nmos[ids]/lsb
end
let dm = @n.x2.xu15.xcas.nsg13_lv_nmos[ids]/lsb
let units = (units + m3 + dm)/16
foreach source l0 l1 l2 l3 l4 l5 k0 k1 ka s0 s1 s2 s3 su
  let i_{$source} = @n.x3.x{$source}.xcas.nsg13_lv_nmos[ids]/lsb
end
let lsbpath = i_l0 + i_l1 + i_l2 + i_l3 + i_l4 + i_l5 + i_k0 + i_k1 + i_ka
let g_percent = (m0 - lsbpath)/64*100
let gmean_percent = (units - lsbpath)/64*100
let dummy_error = dm - lsbpath
let unit_error_percent = (units - 64)/64*100

* headroom of source and cascode, worst MSB unit and worst LSB source
let msb_source_margin = 1
let msb_cascode_margin = 1
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let margin = v(x2.xu{$unit}.src) - @n.x2.xu{$unit}.xsrc.nsg13_lv_nmos[vdss]
  if margin < msb_source_margin
    let msb_source_margin = margin
  end
  let margin = v(x2.xu{$unit}.com) - v(x2.xu{$unit}.src) - @n.x2.xu{$unit}.xcas.nsg13_lv_nmos[vdss]
  if margin < msb_cascode_margin
    let msb_cascode_margin = margin
  end
end
let lsb_source_margin = 1
let lsb_cascode_margin = 1
foreach source l0 l1 l2 l3 l4 l5 k0 k1 ka s0 s1 s2 s3 su
  let margin = v(x3.x{$source}.src) - @n.x3.x{$source}.xsrc4.nsg13_lv_nmos[vdss]
  if margin < lsb_source_margin
    let lsb_source_margin = margin
  end
  let margin = v(x3.x{$source}.com) - v(x3.x{$source}.src) - @n.x3.x{$source}.xcas.nsg13_lv_nmos[vdss]
  if margin < lsb_cascode_margin
    let lsb_cascode_margin = margin
  end
end

let bias_power_mw = -i(vddb)*vsupply*1000
let vbp_current_ua = i(vvbpcheck)*1e6
print m0 m1 m2 m3 dm units
print i_l0 i_l1 i_l2 i_l3 i_l4 i_l5 i_k0 i_k1 i_ka i_s0 i_s1 i_s2 i_s3 i_su
print lsbpath g_percent gmean_percent dummy_error unit_error_percent
print msb_source_margin msb_cascode_margin lsb_source_margin lsb_cascode_margin
let out_v = v(outp)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let vbp_v = v(vbp)
print out_v vbn_v vbc_v vbp_v vbp_current_ua bias_power_mw
.endc
.end
