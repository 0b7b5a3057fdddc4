* noise bench: sigma(delta) of the MSB 512 step, an estimate from .noise (transient runs are noiseless)
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_msb_array.spice
.include ../analog/unasteer_lsb_array.spice
.include ../analog/unasteer_mirror.spice
.include ../analog/unasteer_comparator.spice

* supply, reference and range
.param full_scale_ma=2
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 10meg
VRANGE range_s 0 {full_scale_ma > 1 ? vdd : 0}
RRANGE range_s range 1k
VFS fs 0 {full_scale_ma}

* decision timing
* final_repeats must equal the controller's FINAL_REPEATS default.
.param final_repeats=32
.param integration_ns=15
VREP repeats 0 {final_repeats}
VINT integration 0 {integration_ns}

* mirror and comparator enabled, comparator integrating: reset switches open, latch off, offset current off
VONE one 0 {vdd}
VZERO zero 0 0
REN one en 1k
RSTB one strobe 1k
RLAT zero latch 1k
ROFS zero ofs_sign 1k
ROF5 zero ofs5 1k
ROF4 zero ofs4 1k
ROF3 zero ofs3 1k
ROF2 zero ofs2 1k
ROF1 zero ofs1 1k
ROF0 zero ofs0 1k

* line terminations
RLP vdd outp 25
CLP outp 0 1p
RLN vdd outn 25
CLN outn 0 1p
CDEC decide 0 5f

* noise input, zero at DC
IIN 0 cala dc 0 ac 1

* gain-node difference, the bench's output
EGAIN gain 0 xcmp.xa xcmp.xb 1

* With the reset switches open nothing holds the gain nodes apart at DC, and the few uA left between the
* sides would rail them. A noiseless bench servo trims CALA until the gain nodes balance. Its loop gain
* falls through one below 1 Hz, far below the bench's lowest frequency. Its current is limited to 20 uA,
* because an unlimited servo let the operating point settle with CALA below ground (tt, 0.5 mA).
GSENSE trim 0 gain 0 1m
CTRIM trim 0 1
BTRIM cala 0 I = 20u * tanh(v(trim))
.nodeset v(trim)=0

* Switch gates in the MSB 512 step, phase A, near the balance. The drivers are left out and each gate line
* is fed from a rail through 1 kohm, because a driver holds its outputs at static rails here and adds no
* noise path of its own.

* MSB 512 on CALA
RSP_M3 zero sp_m3 1k
RSN_M3 zero sn_m3 1k
RSA_M3 one sa_m3 1k
RSB_M3 zero sb_m3 1k

* lower MSBs and the dummy on CALB
RSP_M0 zero sp_m0 1k
RSN_M0 zero sn_m0 1k
RSA_M0 zero sa_m0 1k
RSB_M0 one sb_m0 1k
RSP_M1 zero sp_m1 1k
RSN_M1 zero sn_m1 1k
RSA_M1 zero sa_m1 1k
RSB_M1 one sb_m1 1k
RSP_M2 zero sp_m2 1k
RSN_M2 zero sn_m2 1k
RSA_M2 zero sa_m2 1k
RSB_M2 one sb_m2 1k
RSP_DM zero sp_dm 1k
RSN_DM zero sn_dm 1k
RSA_DM zero sa_dm 1k
RSB_DM one sb_dm 1k

* LSB array split, LSB 32 on CALA and the rest on CALB, so that the sides differ by about 1 LSB
RSP_L0 zero sp_l0 1k
RSN_L0 zero sn_l0 1k
RSA_L0 zero sa_l0 1k
RSB_L0 one sb_l0 1k
RSP_L1 zero sp_l1 1k
RSN_L1 zero sn_l1 1k
RSA_L1 zero sa_l1 1k
RSB_L1 one sb_l1 1k
RSP_L2 zero sp_l2 1k
RSN_L2 zero sn_l2 1k
RSA_L2 zero sa_l2 1k
RSB_L2 one sb_l2 1k
RSP_L3 zero sp_l3 1k
RSN_L3 zero sn_l3 1k
RSA_L3 zero sa_l3 1k
RSB_L3 one sb_l3 1k
RSP_L4 zero sp_l4 1k
RSN_L4 zero sn_l4 1k
RSA_L4 zero sa_l4 1k
RSB_L4 one sb_l4 1k
RSP_L5 zero sp_l5 1k
RSN_L5 zero sn_l5 1k
RSA_L5 one sa_l5 1k
RSB_L5 zero sb_l5 1k

* CALDAC and SUBDAC parked on OUTN
RSP_K0 zero sp_k0 1k
RSN_K0 one sn_k0 1k
RSA_K0 zero sa_k0 1k
RSB_K0 zero sb_k0 1k
RSP_K1 zero sp_k1 1k
RSN_K1 one sn_k1 1k
RSA_K1 zero sa_k1 1k
RSB_K1 zero sb_k1 1k
RSP_KA zero sp_ka 1k
RSN_KA one sn_ka 1k
RSA_KA zero sa_ka 1k
RSB_KA zero sb_ka 1k
RSP_S0 zero sp_s0 1k
RSN_S0 one sn_s0 1k
RSA_S0 zero sa_s0 1k
RSB_S0 zero sb_s0 1k
RSP_S1 zero sp_s1 1k
RSN_S1 one sn_s1 1k
RSA_S1 zero sa_s1 1k
RSB_S1 zero sb_s1 1k
RSP_S2 zero sp_s2 1k
RSN_S2 one sn_s2 1k
RSA_S2 zero sa_s2 1k
RSB_S2 zero sb_s2 1k
RSP_S3 zero sp_s3 1k
RSN_S3 one sn_s3 1k
RSA_S3 zero sa_s3 1k
RSB_S3 zero sb_s3 1k
RSP_SU zero sp_su 1k
RSN_SU one sn_su 1k
RSA_SU zero sa_su 1k
RSB_SU zero sb_su 1k

* blocks, wired as in the core
XBIAS iref range vbn vbc vbp vdd 0 unasteer_bias
XMSB outp outn cala calb vbn vbc sp_m0 sn_m0 sa_m0 sb_m0 sp_m1 sn_m1 sa_m1 sb_m1 sp_m2 sn_m2 sa_m2 sb_m2 sp_m3
+ sn_m3 sa_m3 sb_m3 sp_dm sn_dm sa_dm sb_dm 0 unasteer_msb_array
XLSB outp outn cala calb vbn vbc sp_l0 sn_l0 sa_l0 sb_l0 sp_l1 sn_l1 sa_l1 sb_l1 sp_l2 sn_l2 sa_l2 sb_l2 sp_l3
+ sn_l3 sa_l3 sb_l3 sp_l4 sn_l4 sa_l4 sb_l4 sp_l5 sn_l5 sa_l5 sb_l5 sp_k0 sn_k0 sa_k0 sb_k0 sp_k1 sn_k1 sa_k1
+ sb_k1 sp_ka sn_ka sa_ka sb_ka sp_s0 sn_s0 sa_s0 sb_s0 sp_s1 sn_s1 sa_s1 sb_s1 sp_s2 sn_s2 sa_s2 sb_s2 sp_s3
+ sn_s3 sa_s3 sb_s3 sp_su sn_su sa_su sb_su 0 unasteer_lsb_array
XMIR cala calb ina inb en vbp vdd 0 unasteer_mirror
XCMP ina inb en strobe ofs_sign ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 decide vbp vdd 0 unasteer_comparator

* The present comparator turns its latch tails on with STROBE and has no LATCH input. Until it has one,
* these two bench sources hold the latch heads where both cross-coupled pairs are off, and they go once
* XCMP takes latch.
VHEAD xcmp.hd 0 0.2
VFOOT xcmp.fd 0 {vdd}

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
let lsb = v(fs) * 1e-3 / 1024
let repeats = v(repeats)
let cala_drop_mv = (v(vdd) - v(cala)) * 1e3
let calb_drop_mv = (v(vdd) - v(calb)) * 1e3
let balance_ua = 20 * tanh(v(trim))
print cala_drop_mv calb_drop_mv balance_ua
set lsb_value = $&lsb
set repeats_value = $&repeats
let integration_s = v(integration) * 1e-9
set integration_value = $&integration_s

* transfer from CALA to the gain nodes
ac dec 20 1k 2g
let transfer = mag(v(gain))
let gain_kohm = transfer[0] / 1e3
let relative = transfer / transfer[0]
meas ac pole_hz when relative=0.7071 fall=1
let tau_ns = 1e9 / (2 * pi * pole_hz)
print gain_kohm tau_ns
set pole_value = $&pole_hz

* The gain nodes integrate the difference current for the integration time and forget it with tau, so a
* decision weights the input by an exponential window, which tends to the boxcar sinc for tau >> T_int.
* Here tau is 7 to 17 ns, no longer than T_int, so the boxcar would understate the noise.
* The cosines are averaged over each frequency bin, because 4 sin^2(pi f T) swings faster than the
* log grid can follow above about 1 MHz.
set sqrnoise
noise v(gain) iin dec 20 1k 2g 1
setplot noise1
let f = frequency
let omega = 2 * pi * f
* bin width of the dec 20 grid
let step = 10 ^ (1 / 40)
let bin = f * (step - 1 / step)
let hold = $integration_value
let swap_s = (7 + $repeats_value) * 10 * 5e-9
let decay = 2 * pi * $pole_value
let q = exp(-decay * hold)
let smear_window = sin(pi * bin * hold) / (pi * bin * hold)
let smear_swap = sin(pi * bin * swap_s) / (pi * bin * swap_s)
let window = decay ^ 2 * (1 - 2 * q * cos(omega * hold) * smear_window + q ^ 2) / ((decay ^ 2 + omega ^ 2) * (1 - q) ^ 2)
let swap = 2 - 2 * cos(omega * swap_s) * smear_swap

* The front end's own roll-off is kept (the dominant pole is divided out of the transfer), because noise
* born at the gain nodes is referred back through it and would otherwise grow without bound above it.
let gain_sq = onoise_spectrum / inoise_spectrum
let front = gain_sq * (1 + (f / $pole_value) ^ 2) / gain_sq[0]
let weight = window * swap * front / 2
let decision_power = integ(inoise_spectrum * weight)
let sigma_d_ua = sqrt(vecmax(decision_power)) * 1e6
let sigma_d_code = sigma_d_ua * 1e-6 / (0.5 * $lsb_value)
* The variance of the balance from the counts of the repeated decisions holds while sigma_d stays below
* about half a code.
let sigma_delta_code = sqrt(4 * sigma_d_code / (sqrt(pi) * $repeats_value))
let sigma_delta_lsb = 0.25 * sigma_delta_code
let sigma_delta_single_lsb = 0.25 * sqrt(2) * sigma_d_code
let density_10mhz_pa_rthz = sqrt(inoise_spectrum[80]) * 1e12
print density_10mhz_pa_rthz sigma_d_ua sigma_d_code sigma_delta_single_lsb
print sigma_delta_lsb

* shares of the weighted noise power by group
let scale = weight / gain_sq
let total_power = vecmax(decision_power)
let mirror_power = 0
foreach device xm1a.nsg13_lv_pmos xm2a.nsg13_lv_pmos xm1b.nsg13_lv_pmos xm2b.nsg13_lv_pmos xmfa.nsg13_lv_pmos xmfb.nsg13_lv_pmos xmsa.nsg13_lv_nmos xmsb.nsg13_lv_nmos xmca.nsg13_lv_pmos xmcb.nsg13_lv_pmos xmga.nsg13_lv_pmos xmgb.nsg13_lv_pmos xmna.nsg13_lv_nmos xmnb.nsg13_lv_nmos xmma.nsg13_lv_nmos xmmb.nsg13_lv_nmos xmha.nsg13_lv_pmos xmhb.nsg13_lv_pmos xmbp.nsg13_lv_pmos xmbs.nsg13_lv_pmos xmbn.nsg13_lv_nmos xmrt.nsg13_lv_pmos xmrd.nsg13_lv_pmos xmrs.nsg13_lv_nmos
  let mirror_power = mirror_power + vecmax(integ(onoise_n.xmir.{$device} * scale))
end
let sink_power = 0
foreach device xmna1 xmna2 xmnb1 xmnb2
  let sink_power = sink_power + vecmax(integ(onoise_n.xcmp.{$device}.nsg13_lv_nmos * scale))
end
let input_power = 0
foreach device xmca xmcb
  let input_power = input_power + vecmax(integ(onoise_n.xcmp.{$device}.nsg13_lv_nmos * scale))
end
let latch_power = 0
foreach device xmka.nsg13_lv_pmos xmkb.nsg13_lv_pmos xmja.nsg13_lv_nmos xmjb.nsg13_lv_nmos
  let latch_power = latch_power + vecmax(integ(onoise_n.xcmp.{$device} * scale))
end
let mirror_pct = 100 * mirror_power / total_power
let sink_pct = 100 * sink_power / total_power
let input_pct = 100 * input_power / total_power
let latch_pct = 100 * latch_power / total_power
let other_pct = 100 - mirror_pct - sink_pct - input_pct - latch_pct
print mirror_pct sink_pct input_pct latch_pct other_pct
.endc
.end
