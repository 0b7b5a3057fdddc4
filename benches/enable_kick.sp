* enable kick bench: the array current after the calibration mirror and comparator are disabled, analog core
* The drivers hold a code near full scale in conversion, the clock is stopped, and only EN falls, as it
* does 40 clocks (200 ns) before READY rises. What moves OUTP from READY on comes through the bias lines
* that the array shares with the switched blocks, and from CALA and CALB through the off calibration
* switches. EN falls at 2 us, once the bias has settled from the supply step: at fs, 85 C, 0.5 mA the
* array current is still 1 LSB low 1.2 us after the ramp.
.include ../analog/unasteer_core.spice

* supply, reference and clock pulses that load the code into the drivers and refresh it every 100 ns
* until 1.9 us. The drivers hold it by charge, which at ff, 1.08 V, 85 C leaks away after about 1.7 us
* without a clock, far longer than any hold in operation.
* The supply and reference ramp up from zero, as in the whole-circuit benches, because an operating
* point at full supply failed at fs, 0.5 mA, -40 C.
VSUP vdd 0 pwl(0 {vdd*0} 5e-10 {vdd*0.05} 1e-09 {vdd*0.1} 1.5e-09 {vdd*0.15} 2e-09 {vdd*0.2} 2.5e-09 {vdd*0.25} 3e-09 {vdd*0.3} 3.5e-09 {vdd*0.35} 4e-09 {vdd*0.4} 4.5e-09 {vdd*0.45} 5e-09 {vdd*0.5} 5.5e-09 {vdd*0.55} 6e-09 {vdd*0.6} 6.5e-09 {vdd*0.65} 7e-09 {vdd*0.7} 7.5e-09 {vdd*0.75} 8e-09 {vdd*0.8} 8.5e-09 {vdd*0.85} 9e-09 {vdd*0.9} 9.5e-09 {vdd*0.95} 1e-08 {vdd*1})
IREF vdd iref pwl(0 0 5e-10 2.5e-06 1e-09 5e-06 1.5e-09 7.5e-06 2e-09 1e-05 2.5e-09 1.25e-05 3e-09 1.5e-05 3.5e-09 1.75e-05 4e-09 2e-05 4.5e-09 2.25e-05 5e-09 2.5e-05 5.5e-09 2.75e-05 6e-09 3e-05 6.5e-09 3.25e-05 7e-09 3.5e-05 7.5e-09 3.75e-05 8e-09 4e-05 8.5e-09 4.25e-05 9e-09 4.5e-05 9.5e-09 4.75e-05 1e-08 5e-05)
RREF vdd iref 10meg
VCLK clk_s 0 pwl(0 0 15n 0 15.1n {vdd} 17.5n {vdd} 17.6n 0 20n 0 20.1n {vdd} 22.5n {vdd} 22.6n 0 100n 0 100.1n {vdd} 102.5n {vdd} 102.6n 0 200n 0 200.1n {vdd} 202.5n {vdd} 202.6n 0 300n 0 300.1n {vdd} 302.5n {vdd} 302.6n 0 400n 0 400.1n {vdd} 402.5n {vdd} 402.6n 0 500n 0 500.1n {vdd} 502.5n {vdd} 502.6n 0 600n 0 600.1n {vdd} 602.5n {vdd} 602.6n 0 700n 0 700.1n {vdd} 702.5n {vdd} 702.6n 0 800n 0 800.1n {vdd} 802.5n {vdd} 802.6n 0 900n 0 900.1n {vdd} 902.5n {vdd} 902.6n 0 1000n 0 1000.1n {vdd} 1002.5n {vdd} 1002.6n 0 1100n 0 1100.1n {vdd} 1102.5n {vdd} 1102.6n 0 1200n 0 1200.1n {vdd} 1202.5n {vdd} 1202.6n 0 1300n 0 1300.1n {vdd} 1302.5n {vdd} 1302.6n 0 1400n 0 1400.1n {vdd} 1402.5n {vdd} 1402.6n 0 1500n 0 1500.1n {vdd} 1502.5n {vdd} 1502.6n 0 1600n 0 1600.1n {vdd} 1602.5n {vdd} 1602.6n 0 1700n 0 1700.1n {vdd} 1702.5n {vdd} 1702.6n 0 1800n 0 1800.1n {vdd} 1802.5n {vdd} 1802.6n 0 1900n 0 1900.1n {vdd} 1902.5n {vdd} 1902.6n 0)
RCLK clk_s clk 50
VRANGE range_s 0 {full_scale_ma > 1 ? vdd : 0}
RRANGE range_s range 1k
VEN en_s 0 pwl(0 {vdd*0} 5e-10 {vdd*0.05} 1e-09 {vdd*0.1} 1.5e-09 {vdd*0.15} 2e-09 {vdd*0.2} 2.5e-09 {vdd*0.25} 3e-09 {vdd*0.3} 3.5e-09 {vdd*0.35} 4e-09 {vdd*0.4} 4.5e-09 {vdd*0.45} 5e-09 {vdd*0.5} 5.5e-09 {vdd*0.55} 6e-09 {vdd*0.6} 6.5e-09 {vdd*0.65} 7e-09 {vdd*0.7} 7.5e-09 {vdd*0.75} 8e-09 {vdd*0.8} 8.5e-09 {vdd*0.85} 9e-09 {vdd*0.9} 9.5e-09 {vdd*0.95} 1e-08 {vdd*1} 2u {vdd} 2.0001u 0)
REN en_s en 1k
VFS fs 0 {full_scale_ma}
VSTB strobe_s 0 0
RSTB strobe_s strobe 1k
VONE one_s 0 pwl(0 {vdd*0} 5e-10 {vdd*0.05} 1e-09 {vdd*0.1} 1.5e-09 {vdd*0.15} 2e-09 {vdd*0.2} 2.5e-09 {vdd*0.25} 3e-09 {vdd*0.3} 3.5e-09 {vdd*0.35} 4e-09 {vdd*0.4} 4.5e-09 {vdd*0.45} 5e-09 {vdd*0.5} 5.5e-09 {vdd*0.55} 6e-09 {vdd*0.6} 6.5e-09 {vdd*0.65} 7e-09 {vdd*0.7} 7.5e-09 {vdd*0.75} 8e-09 {vdd*0.8} 8.5e-09 {vdd*0.85} 9e-09 {vdd*0.9} 9.5e-09 {vdd*0.95} 1e-08 {vdd*1})
RONE one_s one 1k
VZERO zero_s 0 0
RZERO zero_s zero 1k

* line terminations
VMP vdd outp_r 0
RLP outp_r outp 25
CLP outp 0 1p
VMN vdd outn_r 0
RLN outn_r outn 25
CLN outn 0 1p
CDEC decide 0 5f

* near full scale: code 511 of the settle bench with MSB 512 on as well, CAL low for every group
XDUT vdd 0 iref range clk en strobe strobe decide outp outn
+ one zero one zero one zero one zero one zero one zero one zero one zero one zero one zero
+ one zero zero zero zero zero one zero one zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero unasteer_core

.save v(vdd) v(en) v(fs) i(vmp)
.tran 1n 2.8u
.control
run
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran t_en when v(en)=$&half fall=1
* conversion starts at READY, 200 ns after EN falls
let from = t_en + 200e-9
let to = t_en + 700e-9
let final_from = t_en + 700e-9
let final_to = t_en + 800e-9
meas tran i_final avg i(vmp) from=$&final_from to=$&final_to
let shift = abs(i(vmp) - i_final)
meas tran shift_max max shift from=$&from to=$&to
* one LSB of the range, single-ended
meas tran fs_ma find v(fs) at=1n
print fs_ma
let lsb = fs_ma * 1e-3 / 1023
let kick_lsb = shift_max / lsb
let current_ma = i_final * 1e3
print kick_lsb current_ma
.endc
.end
