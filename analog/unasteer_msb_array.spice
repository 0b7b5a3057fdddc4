* unasteer MSB array: 16 cascode units of 64 LSB, each with its own switch quad
.subckt unasteer_msb_array OUTP OUTN CALA CALB VBN VBC SP0 SN0 SA0 SB0 SP1 SN1 SA1 SB1 SP2 SN2 SA2 SB2 SP3 SN3 SA3 SB3 SPD SND SAD SBD VSS

* unit source
.subckt unasteer_msb_unit OUTP OUTN CALA CALB VBN VBC SP SN SA SB VSS
XSRC SRC VBN VSS VSS sg13_lv_nmos w=24u l=2.5u ng=16     $ 60 um2: unit sigma 0.5 LSB at 0.5 mA
XCAS COM VBC SRC VSS sg13_lv_nmos w=32u l=0.3u ng=4      $ weak inversion, Vdsat near 0.12 V at slow
XSWP OUTP SP COM VSS sg13_lv_nmos w=24u l=0.13u ng=6     $ wide for a high common source at slow
XSWN OUTN SN COM VSS sg13_lv_nmos w=24u l=0.13u ng=6     $ same as XSWP
XSWA CALA SA COM VSS sg13_lv_nmos w=24u l=0.13u ng=6     $ same as XSWP, so calibration sees conversion bias
XSWB CALB SB COM VSS sg13_lv_nmos w=24u l=0.13u ng=6     $ same as XSWP
XCWC COM VSS cparasitic c=6f
XCWS SRC VSS cparasitic c=4f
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

* wiring
XCWOUTP OUTP VSS cparasitic c=60f
XCWOUTN OUTN VSS cparasitic c=60f
XCWCALA CALA VSS cparasitic c=60f
XCWCALB CALB VSS cparasitic c=60f
XCWVBN VBN VSS cparasitic c=40f
XCWVBC VBC VSS cparasitic c=40f
XCWG0 SP0 VSS cparasitic c=8f
XCWG0N SN0 VSS cparasitic c=8f
XCWG0A SA0 VSS cparasitic c=8f
XCWG0B SB0 VSS cparasitic c=8f
XCWG1 SP1 VSS cparasitic c=12f
XCWG1N SN1 VSS cparasitic c=12f
XCWG1A SA1 VSS cparasitic c=12f
XCWG1B SB1 VSS cparasitic c=12f
XCWG2 SP2 VSS cparasitic c=20f
XCWG2N SN2 VSS cparasitic c=20f
XCWG2A SA2 VSS cparasitic c=20f
XCWG2B SB2 VSS cparasitic c=20f
XCWG3 SP3 VSS cparasitic c=36f
XCWG3N SN3 VSS cparasitic c=36f
XCWG3A SA3 VSS cparasitic c=36f
XCWG3B SB3 VSS cparasitic c=36f
XCWGD SPD VSS cparasitic c=8f
XCWGDN SND VSS cparasitic c=8f
XCWGDA SAD VSS cparasitic c=8f
XCWGDB SBD VSS cparasitic c=8f

.ends unasteer_msb_array
