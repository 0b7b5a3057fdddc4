* noise bench: input-referred noise of one calibration decision at the MSB 512 step, from .noise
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

* mirror and comparator enabled, comparator held in reset, offset current off
VONE one 0 {vdd}
VZERO zero 0 0
REN one en 1k
RSTB zero strobe 1k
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

* Switch gates in the MSB 512 step, phase A, trial code zero. The drivers are left out and each gate line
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

* LSB array on CALB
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
RSA_L5 zero sa_l5 1k
RSB_L5 one sb_l5 1k

* CALDAC and SUBDAC parked on OUTN
* In calibration the controller puts some of these quarter-LSB sources on CALA or CALB. Moving LSB 32
* to CALA, for a balanced trial point, changed the figure by 0.5% at tt, 0.5 mA.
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
let cala_drop_mv = (v(vdd) - v(cala)) * 1e3
let calb_drop_mv = (v(vdd) - v(calb)) * 1e3
let ina_v = v(ina)
let switch_ohm = 1 / @n.xcmp.xmsi.nsg13_lv_nmos[gds]
print cala_drop_mv calb_drop_mv ina_v switch_ohm
set lsb_value = $&lsb

* transfer from CALA to the reset switch
ac dec 20 1k 100g
let transfer = mag(v(ina) - v(inb))
let gain_ohm = transfer[0]
let relative = transfer / gain_ohm
meas ac bandwidth_hz when relative=0.7071 fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
print gain_ohm bandwidth_mhz

* A decision integrates the input current from the strobe until DECIDE is captured 4 clocks (20 ns) later,
* a noise bandwidth of 1/(2 x 20 ns) = 25 MHz, so the input-referred density is integrated up to 25 MHz.
* A latch that resolves sooner integrates for less time and sees more noise. Above the window the reset
* switch's own noise dominates the output, and the charge it leaves as it opens is small. The integral
* starts at 1 kHz and so keeps flicker noise that the swap of the two phases partly cancels.
set sqrnoise
noise v(ina, inb) iin dec 20 1k 100g 1
setplot noise1
let input_cumulative = integ(inoise_spectrum)
let below_window = frequency le 25e6
let window_ua_rms = sqrt(vecmax(input_cumulative * below_window)) * 1e6
let window_lsb_rms = window_ua_rms * 1e-6 / $lsb_value
let window_3sigma_lsb = 3 * window_lsb_rms
let white_pa_rthz = sqrt(inoise_spectrum[100]) * 1e12
print white_pa_rthz window_ua_rms window_lsb_rms window_3sigma_lsb
.endc
.end
