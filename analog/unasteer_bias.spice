* unasteer bias: IREF reference, 4:1 range mirror, low-voltage cascode VBN, replica VBC and VBP
.subckt unasteer_bias IREF RANGE VBN VBC VBP VDD VSS

* reference diode
XIN IREF IREF VSS VSS sg13_lv_nmos w=48u l=6u ng=32        $ 32 fingers, long against drain-voltage pull

* range mirror
XRLO PB IREF VSS VSS sg13_lv_nmos w=7.5u l=6u ng=5         $ 5 fingers: 7.8 uA for the 0.5 mA range
XRHI RS IREF VSS VSS sg13_lv_nmos w=22.5u l=6u ng=15       $ 15 more fingers: 31.25 uA for the 2 mA range
XRSW PB RANGE RS VSS sg13_lv_nmos w=4u l=0.13u             $ 26 mV drop at slow, taken by the mirror drain
XPIN PB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XPOUT VH PB VDD VDD sg13_lv_pmos w=8u l=1u ng=4           $ 1:1 copy into the VBN diode
XPK VH PB VDD VDD sg13_lv_pmos w=2u l=1u                   $ one more finger for the level shift

* VBN diode with its own cascode, so the fingers see the array's drain voltage
* The cascode drain sits a level shift above VBN, because at fast, 85 C, 0.5 mA VBN is only
* 0.1 V above the source drain voltage and the cascode would run in triode.
XCD VH VBC XD VSS sg13_lv_nmos w=8u l=0.3u                 $ array cascode density, 31.25 uA
XBD XD VBN VSS VSS sg13_lv_nmos w=6u l=2.5u ng=4           $ 4 array fingers, 7.8 uA each at 2 mA
XRS VH VBN VSS rppd w=0.5u l=48u                           $ 25 kohm: 0.2 V shift at 2 mA, 0.05 V at 0.5 mA
XBK VBN VBN VSS VSS sg13_lv_nmos w=1.5u l=2.5u             $ one array finger sinks the shift current
XCW1 VBN VSS cparasitic c=40f
XCW4 VH VSS cparasitic c=10f

* VBP, 10 uA in the 2u/1u device whatever the range
XVN VBP IREF VSS VSS sg13_lv_nmos w=9.6u l=6u ng=6         $ 6.4 fingers: 10 uA
XVP VBP VBP VDD VDD sg13_lv_pmos w=2u l=1u                 $ the VBP reference device itself
XVDC VDD VBP VDD VDD sg13_lv_pmos w=10u l=5u               $ 0.7 pF decoupling to VDD
XCW2 VBP VSS cparasitic c=20f

* VBC, a replica of the array cascode on a reference for the source drain voltage
* The reference is a triode finger, which tracks the sources' Vdsat over temperature and not the
* threshold, plus a poly resistor. The resistor is longer in the 0.5 mA range, where the ratio between
* an MSB unit and the series fingers of the LSB array is best just above Vdsat. The triode finger has
* its own diode finger (VBR), because with its gate on VBN the VBC reference and the VBN diode's drain
* formed a positive loop that stretched the start-up to 830 ns at fast. The replica runs four fingers at
* four times the current, because a single finger's mismatch moved VBC by up to 10 mV, and with it the
* split of headroom between source and cascode.
XCPR VBC PB VDD VDD sg13_lv_pmos w=8u l=1u ng=4           $ four fingers of the range mirror, 31.25 or 7.8 uA
XCR VBC VBC XY VSS sg13_lv_nmos w=8u l=0.3u ng=4           $ array cascode density at 31.25 uA
XRA XY XZ VSS rppd w=2u l=39u                              $ 5 kohm: source and cascode margins even at slow, 85 C
XRB XZ XW VSS rppd w=2u l=16u                              $ 2 kohm more in the 0.5 mA range
XRBS XZ RANGE XW VSS sg13_lv_nmos w=16u l=0.13u ng=4       $ shorts XRB in the 2 mA range
XMT XW VBR VSS VSS sg13_lv_nmos w=7.2u l=2.5u ng=4         $ 4.8 array fingers: triode, 0.6 of Vdsat at 2 mA
XPR VBR PB VDD VDD sg13_lv_pmos w=2u l=1u                  $ one finger of the range mirror
XBR VBR VBR VSS VSS sg13_lv_nmos w=1.5u l=2.5u             $ one array finger
XCDC VSS VBC VSS VSS sg13_lv_nmos w=10u l=5u               $ 0.7 pF against switch kickback
XCW3 VBC VSS cparasitic c=40f

.ends unasteer_bias
