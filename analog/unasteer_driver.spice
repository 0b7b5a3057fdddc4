* unasteer switch driver
.subckt unasteer_driver D CAL CLK SP SN SA SB VDD VSS size=1
.param ng={max(1,floor(size))}

* clock inverter
XCKP CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* D master, transparent while CLK is low
XDM1 DM1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDM2 DMB CLK DM1 VDD sg13_lv_pmos w=0.6u l=0.13u
XDM3 DMB CLKB DM2 VSS sg13_lv_nmos w=0.3u l=0.13u
XDM4 DM2 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* D slave and complement
XDS1 DS1 DMB VDD VDD sg13_lv_pmos w={max(0.15,0.6*size)*1e-6} l=0.13u     $ scaled with the output stage
XDS2 DQ CLKB DS1 VDD sg13_lv_pmos w={max(0.15,0.6*size)*1e-6} l=0.13u
XDS3 DQ CLK DS2 VSS sg13_lv_nmos w={max(0.15,0.3*size)*1e-6} l=0.13u
XDS4 DS2 DMB VSS VSS sg13_lv_nmos w={max(0.15,0.3*size)*1e-6} l=0.13u
XDIP DN DQ VDD VDD sg13_lv_pmos w={max(0.15,0.6*size)*1e-6} l=0.13u
XDIN DN DQ VSS VSS sg13_lv_nmos w={max(0.15,0.3*size)*1e-6} l=0.13u

* CAL is used unretimed because it only changes at decision boundaries, half a clock before D is retimed
* conversion pair on rail PV, which also serves as inverted CAL
XPEN PV CAL VDD VDD sg13_lv_pmos w={max(0.15,5*size)*1e-6} l=0.13u ng={ng}     $ 40 um at m3, rail for the rise
XPOF PV CAL VSS VSS sg13_lv_nmos w={max(0.15,0.3*size)*1e-6} l=0.13u
XPPU SP DN PV VDD sg13_lv_pmos w={max(0.15,2.5*size)*1e-6} l=0.13u ng={ng}     $ 20 um at m3, 32 switch gates in about 150 ps
XPPD SP DN VSS VSS sg13_lv_nmos w={max(0.15,0.75*size)*1e-6} l=0.13u           $ slow fall keeps the crossing high
XNPU SN DQ PV VDD sg13_lv_pmos w={max(0.15,2.5*size)*1e-6} l=0.13u ng={ng}     $ as XPPU
XNPD SN SP VSS VSS sg13_lv_nmos w={max(0.15,0.75*size)*1e-6} l=0.13u           $ interlock, SN falls only after SP is up

* conversion pair off in calibration
XPCL SP CAL VSS VSS sg13_lv_nmos w={max(0.15,0.3*size)*1e-6} l=0.13u
XPSH SP CAL SN VSS sg13_lv_nmos w={max(0.15,0.3*size)*1e-6} l=0.13u

* calibration pair on rail AV
* The off pair is shorted, so the side grounded by its data pulls the other one to VSS.
XAEN AV PV VDD VDD sg13_lv_pmos w={max(0.15,2.5*size)*1e-6} l=0.13u ng={ng}    $ half the conversion drive, calibration settles over three clocks
XAPU SA DN AV VDD sg13_lv_pmos w={max(0.15,1.25*size)*1e-6} l=0.13u
XAPD SA DN VSS VSS sg13_lv_nmos w={max(0.15,0.5*size)*1e-6} l=0.13u
XBPU SB DQ AV VDD sg13_lv_pmos w={max(0.15,1.25*size)*1e-6} l=0.13u
XBPD SB DQ VSS VSS sg13_lv_nmos w={max(0.15,0.5*size)*1e-6} l=0.13u
XASH SA PV SB VSS sg13_lv_nmos w={max(0.15,0.3*size)*1e-6} l=0.13u

.ends unasteer_driver
