* settle bench: 511 to 512 step at 200 MS/s, 2 mA range, analog core
.include ../analog/unasteer_core.spice

* supply, reference and clock
* The supply and reference ramp up from zero, because an operating point at full supply failed at fs,
* 1.2 V, -40 C (trouble at IREF). Single clock pulses every 100 ns load code 511 into the drivers and hold
* it while the bias and the array settle with it (start-up is at most 887 ns at the locked and crossed
* corners). The running clock starts at t0, and every time below counts from t0.
.param t0=1.2u
VSUP vdd 0 pwl(0 0 10n {vdd})
IREF vdd iref pwl(0 0 10n 50u)
RREF vdd iref 10meg
VCLKH clk_h 0 pulse(0 {vdd} 20n 100p 100p 2.4n 100n 11)
VCLK clk_s clk_h pulse(0 {vdd} {t0} 100p 100p 2.4n 5n)
RCLK clk_s clk 50

* group bits: 511 until the rising edge at t0 + 20 ns, then 512
VD_M3 d_m3_s 0 pwl(0 0 {t0+20.05n} 0 {t0+20.15n} {vdd})
RD_M3 d_m3_s d_m3 1k
VD_M2 d_m2_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_M2 d_m2_s d_m2 1k
VD_M1 d_m1_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_M1 d_m1_s d_m1 1k
VD_M0 d_m0_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_M0 d_m0_s d_m0 1k
VD_DM d_dm_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_DM d_dm_s d_dm 1k
VD_L5 d_l5_s 0 pwl(0 0 {t0+20.05n} 0 {t0+20.15n} {vdd})
RD_L5 d_l5_s d_l5 1k
VD_L4 d_l4_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_L4 d_l4_s d_l4 1k
VD_L3 d_l3_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_L3 d_l3_s d_l3 1k
VD_L2 d_l2_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_L2 d_l2_s d_l2 1k
VD_L1 d_l1_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_L1 d_l1_s d_l1 1k
VD_L0 d_l0_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_L0 d_l0_s d_l0 1k
VD_K1 d_k1_s 0 0
RD_K1 d_k1_s d_k1 1k
VD_K0 d_k0_s 0 0
RD_K0 d_k0_s d_k0 1k
VD_KA d_ka_s 0 {vdd}
RD_KA d_ka_s d_ka 1k
VD_S3 d_s3_s 0 pwl(0 {vdd} {t0+20.05n} {vdd} {t0+20.15n} 0)
RD_S3 d_s3_s d_s3 1k
VD_S2 d_s2_s 0 pwl(0 0 {t0+20.05n} 0 {t0+20.15n} {vdd})
RD_S2 d_s2_s d_s2 1k
VD_S1 d_s1_s 0 pwl(0 0 {t0+20.05n} 0 {t0+20.15n} {vdd})
RD_S1 d_s1_s d_s1 1k
VD_S0 d_s0_s 0 pwl(0 0 {t0+20.05n} 0 {t0+20.15n} {vdd})
RD_S0 d_s0_s d_s0 1k
VD_SU d_su_s 0 pwl(0 0 {t0+20.05n} 0 {t0+20.15n} {vdd})
RD_SU d_su_s d_su 1k
VCAL cal0_s 0 0
RCAL cal0_s cal0 1k
VRANGE range_s 0 {vdd}
RRANGE range_s range 1k
VEN en_s 0 0
REN en_s en 1k

* line terminations
VMP vdd outp_r 0
RLP outp_r outp 25
CLP outp 0 1p
VMN vdd outn_r 0
RLN outn_r outn 25
CLN outn 0 1p
CDEC decide 0 5f
XDUT vdd 0 iref range clk en en en decide outp outn
+ d_m3 cal0 d_m2 cal0 d_m1 cal0 d_m0 cal0 d_dm cal0 d_l5 cal0 d_l4 cal0 d_l3 cal0 d_l2 cal0 d_l1 cal0
+ d_l0 cal0 d_k1 cal0 d_k0 cal0 d_ka cal0 d_s3 cal0 d_s2 cal0 d_s1 cal0 d_s0 cal0 d_su cal0
+ cal0 cal0 cal0 cal0 cal0 cal0 cal0 unasteer_core

* The print step of 1 ns keeps the ramp cheap. From t0 + 20 ns to t0 + 30 ns, around the step and its
* settling, this source's corners put a time point at least every 50 ps.
VSTEP stepping 0 pulse(0 1 {t0+20n} 50p 50p 0 100p 100)
RSTEP stepping 0 1k
VT0 start 0 {t0}
RT0 start 0 1k

.save v(vdd) v(clk) i(vmp) i(vmn) v(start)
.tran 1n {t0+40n} {t0}
.control
run
let idiff = i(vmp) - i(vmn)
let t0 = v(start)[0]
let at = t0 + 1e-9
meas tran supply find v(vdd) at=$&at
let half = supply / 2
* the drivers retime on the falling clock edge after the new bits
meas tran t_retime when v(clk)=$&half fall=5
let from = t0 + 15e-9
let to = t0 + 22e-9
meas tran i_before avg idiff from=$&from to=$&to
let from = t0 + 30e-9
let to = t0 + 40e-9
meas tran i_final avg idiff from=$&from to=$&to
* one code moves one LSB from OUTN to OUTP, so the band is two single-ended LSB
let band = 2 * 2e-3 / 1024
let error = abs(idiff - i_final)
* settling is judged up to the next retiming edge, whose own clock feedthrough is not part of the step
let window_end = t_retime + 5e-9
meas tran t_settled when error=$&band cross=last from=$&t_retime to=$&window_end
let settle_ns = (t_settled - t_retime) * 1e9
let step_lsb = (i_final - i_before) / band
print settle_ns step_lsb
.endc
.end
