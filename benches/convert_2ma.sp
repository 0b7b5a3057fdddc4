* convert bench, reset, calibrate and convert 64 codes in the 2 mA range
.include ../analog/unasteer_core.spice
.include ../analog/unasteer.spice
.include convert_2ma_stimulus.inc

* supply and reference ramps are in the stimulus file
RREF vdd iref 10meg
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

.save v(vdd) v(ready) i(vmp) i(vmn)
.tran 1n 6.66u
.end
