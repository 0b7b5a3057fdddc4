* power bench: calibrate, then a full-scale sine at 200 MS/s in the 2 mA range
.include ../analog/unasteer_core.spice
.include ../analog/unasteer.spice
.include power_stimulus.inc

* supply and reference ramp up from zero before reset is released, as in the dac bench; then the pins
VSUP vdd 0 pwl(0 0 10n {vdd})
IREF vdd iref pwl(0 0 10n 50u)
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
.tran 1n 5.67u
.end
