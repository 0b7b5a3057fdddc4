* power bench: calibrate, then a full-scale sine at 200 MS/s in the 2 mA range
.include ../analog/unasteer_core.spice
.include ../analog/unasteer.spice
.include power_stimulus.inc

* supply and reference ramp up from zero before reset is released, as in the dac bench; then the pins
* The ramp has a corner every 0.5 ns, which keeps the time step short until the supply is up.
VSUP vdd 0 pwl(0 {vdd*0} 5e-10 {vdd*0.05} 1e-09 {vdd*0.1} 1.5e-09 {vdd*0.15} 2e-09 {vdd*0.2} 2.5e-09 {vdd*0.25} 3e-09 {vdd*0.3} 3.5e-09 {vdd*0.35} 4e-09 {vdd*0.4} 4.5e-09 {vdd*0.45} 5e-09 {vdd*0.5} 5.5e-09 {vdd*0.55} 6e-09 {vdd*0.6} 6.5e-09 {vdd*0.65} 7e-09 {vdd*0.7} 7.5e-09 {vdd*0.75} 8e-09 {vdd*0.8} 8.5e-09 {vdd*0.85} 9e-09 {vdd*0.9} 9.5e-09 {vdd*0.95} 1e-08 {vdd*1})
IREF vdd iref pwl(0 0 5e-10 2.5e-06 1e-09 5e-06 1.5e-09 7.5e-06 2e-09 1e-05 2.5e-09 1.25e-05 3e-09 1.5e-05 3.5e-09 1.75e-05 4e-09 2e-05 4.5e-09 2.25e-05 5e-09 2.5e-05 5.5e-09 2.75e-05 6e-09 3e-05 6.5e-09 3.25e-05 7e-09 3.5e-05 7.5e-09 3.75e-05 8e-09 4e-05 8.5e-09 4.25e-05 9e-09 4.5e-05 9.5e-09 4.75e-05 1e-08 5e-05)
RREF vdd iref 10meg
VRANGE range_s 0 {vdd}
RRANGE range_s range 1k
VBYP bypass_s 0 0
RBYP bypass_s bypass 1k

* line terminations
VMP vdd outp_r 0
RLP outp_r outp 25
CLP outp 0 1p
VMN vdd outn_r 0
RLN outn_r outn 25
CLN outn 0 1p
CRDY ready 0 5f
CERR cal_err 0 5f

XDUT vdd 0 iref clk rst_n range bypass d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready cal_err outp outn unasteer

.save v(ready) i(vsup)
.tran 1n 6.47u
.end
