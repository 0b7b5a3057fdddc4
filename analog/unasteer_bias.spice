* unasteer bias: IREF reference, 4:1 range mirror, low-voltage cascode VBN, VBC and VBP
.subckt unasteer_bias IREF RANGE VBN VBC VBP VDD VSS

* reference diode
XIN IREF IREF VSS VSS sg13_lv_nmos w=48u l=6u ng=32        $ 32 fingers, long against drain-voltage pull

* range mirror
XRLO PB IREF VSS VSS sg13_lv_nmos w=7.5u l=6u ng=5         $ 5 fingers: 7.8 uA for the 0.5 mA range
XRHI RS IREF VSS VSS sg13_lv_nmos w=22.5u l=6u ng=15       $ 15 more fingers: 31.25 uA for the 2 mA range
XRSW PB RANGE RS VSS sg13_lv_nmos w=4u l=0.13u             $ 26 mV drop at slow, taken by the mirror drain
XPIN PB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XPOUT VBN PB VDD VDD sg13_lv_pmos w=8u l=1u ng=4          $ 1:1 copy into the VBN diode

* VBN diode with its own cascode, so the fingers see the array's drain voltage
XCD VBN VBC XD VSS sg13_lv_nmos w=8u l=0.3u                $ array cascode density, 31.25 uA
XBD XD VBN VSS VSS sg13_lv_nmos w=6u l=2.5u ng=4           $ 4 array fingers, 7.8 uA each at 2 mA
XCW1 VBN VSS cparasitic c=40f

* VBP, 10 uA in the 2u/1u device whatever the range
XVN VBP IREF VSS VSS sg13_lv_nmos w=9.6u l=6u ng=6         $ 6.4 fingers: 10 uA
XVP VBP VBP VDD VDD sg13_lv_pmos w=2u l=1u                 $ the VBP reference device itself
XVDC VDD VBP VDD VDD sg13_lv_pmos w=10u l=5u               $ 0.7 pF decoupling to VDD
XCW2 VBP VSS cparasitic c=20f

* VBQ, a quiet copy of VBP for the fixed part of VBC. VBP also biases the mirror and comparator, and
* their enable kicked it 45 mV when calibration ended; through a shared VBP that moved VBC and VBN and
* the output current by 0.2 to 0.4 % for 300 ns after READY.
XQN VBQ IREF VSS VSS sg13_lv_nmos w=9.6u l=6u ng=6         $ as XVN: 10 uA
XQP VBQ VBQ VDD VDD sg13_lv_pmos w=2u l=1u                 $ as XVP, so XCPF mirrors as before

* VBC, triode reference for the source drain voltage
* The branch current drops to about 40 % in the 0.5 mA range, not to 25 %. The source drain
* voltage then stays just above Vdsat in both ranges, where the MSB unit and the series
* fingers of the LSB array ratio best.
XCPR VBC PB VDD VDD sg13_lv_pmos w=2u l=1u                 $ one finger of the range mirror, 7.8 or 1.95 uA
XCPF VBC VBQ VDD VDD sg13_lv_pmos w=2u l=5u                $ fixed part, about 2 uA
XCR VBC VBC XR VSS sg13_lv_nmos w=2.56u l=0.3u             $ array cascode density at 10 uA
XSR XR VBC VSS VSS sg13_lv_nmos w=1.5u l=8u                $ triode drop about 0.28 V at slow
XCDC VSS VBC VSS VSS sg13_lv_nmos w=10u l=5u               $ 0.7 pF against switch kickback
XCW3 VBC VSS cparasitic c=40f

.ends unasteer_bias
