* unasteer MSB array: 16 cascode units of 64 LSB, each with its own switch quad
.subckt unasteer_msb_array OUTP OUTN CALA CALB VBN VBC SP0 SN0 SA0 SB0 SP1 SN1 SA1 SB1 SP2 SN2 SA2 SB2 SP3 SN3 SA3 SB3 SPD SND SAD SBD VSS

* unit source
.subckt unasteer_msb_unit OUTP OUTN CALA CALB VBN VBC SP SN SA SB VSS
XSRC SRC VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=16     $ 60 um2: unit sigma 0.5 LSB at 0.5 mA
XCAS COM VBC SRC VSS sg13_lv_nmos w=32u l=0.3u ng=4      $ weak inversion, Vdsat near 0.12 V at slow
XSWP OUTP SP COM VSS sg13_lv_nmos w=48u l=0.13u ng=6      $ 8 um fingers: narrow ones have a higher threshold and a lower common source
XSWN OUTN SN COM VSS sg13_lv_nmos w=48u l=0.13u ng=6      $ same as XSWP
XSWA CALA SA COM VSS sg13_lv_nmos w=48u l=0.13u ng=6      $ same as XSWP, so calibration sees conversion bias
XSWB CALB SB COM VSS sg13_lv_nmos w=48u l=0.13u ng=6      $ same as XSWP
.ends unasteer_msb_unit

* MSB 64
XU0 OUTP OUTN CALA CALB VBN VBC SP0 SN0 SA0 SB0 VSS unasteer_msb_unit

* MSB 128
XU1 OUTP OUTN CALA CALB VBN VBC SP1 SN1 SA1 SB1 VSS unasteer_msb_unit
XU2 OUTP OUTN CALA CALB VBN VBC SP1 SN1 SA1 SB1 VSS unasteer_msb_unit

* MSB 256
XU3 OUTP OUTN CALA CALB VBN VBC SP2 SN2 SA2 SB2 VSS unasteer_msb_unit
XU4 OUTP OUTN CALA CALB VBN VBC SP2 SN2 SA2 SB2 VSS unasteer_msb_unit
XU5 OUTP OUTN CALA CALB VBN VBC SP2 SN2 SA2 SB2 VSS unasteer_msb_unit
XU6 OUTP OUTN CALA CALB VBN VBC SP2 SN2 SA2 SB2 VSS unasteer_msb_unit

* MSB 512
XU7 OUTP OUTN CALA CALB VBN VBC SP3 SN3 SA3 SB3 VSS unasteer_msb_unit
XU8 OUTP OUTN CALA CALB VBN VBC SP3 SN3 SA3 SB3 VSS unasteer_msb_unit
XU9 OUTP OUTN CALA CALB VBN VBC SP3 SN3 SA3 SB3 VSS unasteer_msb_unit
XU10 OUTP OUTN CALA CALB VBN VBC SP3 SN3 SA3 SB3 VSS unasteer_msb_unit
XU11 OUTP OUTN CALA CALB VBN VBC SP3 SN3 SA3 SB3 VSS unasteer_msb_unit
XU12 OUTP OUTN CALA CALB VBN VBC SP3 SN3 SA3 SB3 VSS unasteer_msb_unit
XU13 OUTP OUTN CALA CALB VBN VBC SP3 SN3 SA3 SB3 VSS unasteer_msb_unit
XU14 OUTP OUTN CALA CALB VBN VBC SP3 SN3 SA3 SB3 VSS unasteer_msb_unit

* dummy
XU15 OUTP OUTN CALA CALB VBN VBC SPD SND SAD SBD VSS unasteer_msb_unit

.ends unasteer_msb_array
