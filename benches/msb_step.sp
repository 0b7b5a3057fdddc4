* msb_step bench: MSB 512 step of the MSB array at 200 MS/s, 2 mA range, with its bias and drivers
.include ../analog/unasteer_bias.spice
.include ../analog/unasteer_driver.spice

* supply, reference and clock
VSUP vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 10meg
VRANGE range_s 0 {vdd}
RRANGE range_s range 1k
VCLK clk_s 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
RCLK clk_s clk 50

* MSB 512 moves from OUTN to OUTP; the other groups and the dummy stay on OUTN
VD3 d3_s 0 pwl(0 0 21n 0 21.1n {vdd})
RD3 d3_s d3 1k
VLOW low_s 0 0
RLOW low_s low 1k

X1 iref range vbn vbc vbp vdd 0 unasteer_bias
XDRV3 d3 low clk sp3 sn3 sa3 sb3 vdd 0 unasteer_driver size=8
XDRV2 low low clk sp2 sn2 sa2 sb2 vdd 0 unasteer_driver size=4
XDRV1 low low clk sp1 sn1 sa1 sb1 vdd 0 unasteer_driver size=2
XDRV0 low low clk sp0 sn0 sa0 sb0 vdd 0 unasteer_driver size=1
XDRVD low low clk spd snd sad sbd vdd 0 unasteer_driver size=1
XDUT outp outn cala calb vbn vbc sp0 sn0 sa0 sb0 sp1 sn1 sa1 sb1 sp2 sn2 sa2 sb2 sp3 sn3 sa3 sb3
+ spd snd sad sbd 0 unasteer_msb_array

* output loads, and the calibration mirror inputs, which carry no current in conversion
VMP vdd outp_r 0
RLP outp_r outp 25
CLP outp 0 1p
VMN vdd outn_r 0
RLN outn_r outn 25
CLN outn 0 1p
RCALA vdd cala 120
RCALB vdd calb 120

.save v(vdd) v(clk) i(vmp) i(vmn)
.tran 50p 40n
* The slave node of a driver floats while the clock is low, and the operating point failed on it at slow.
* It is held at the level its data gives for the operating point and released for the transient.
.ic v(xdrv3.dq)=0 v(xdrv2.dq)=0 v(xdrv1.dq)=0 v(xdrv0.dq)=0 v(xdrvd.dq)=0
.control
run
let idiff = i(vmp) - i(vmn)
meas tran supply find v(vdd) at=1n
let half = supply / 2
* the drivers retime on the rising clock edge after the new bit
meas tran t_retime when v(clk)=$&half rise=6
meas tran i_before avg idiff from=15n to=22n
meas tran i_final avg idiff from=32n to=40n
* one LSB moved from OUTN to OUTP changes the difference by two
let band = 2 * 2e-3 / 1024
let error = abs(idiff - i_final)
* the step is judged until the drivers' clock falls again, whose own feedthrough is printed apart
let window_end = t_retime + 2.4e-9
let window_tail = window_end - 100e-12
let period_end = t_retime + 5e-9
meas tran t_settled when error=$&band cross=last from=$&t_retime to=$&window_end
meas tran error_end max error from=$&window_tail to=$&window_end
let settle_ns = (t_settled - t_retime) * 1e9
* still outside the band at the window's end: report the window plus 1 ns, which fails the row
if error_end > band
  let settle_ns = (window_end - t_retime) * 1e9 + 1
end
meas tran feedthrough max error from=$&window_end to=$&period_end
let feedthrough_ua = feedthrough * 1e6
let step_lsb = (i_final - i_before) / band
print settle_ns step_lsb feedthrough_ua
.endc
.end
