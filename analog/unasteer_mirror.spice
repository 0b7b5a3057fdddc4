* Calibration mirror pair: regulated inputs, cascoded copies servoed to the input level
.subckt unasteer_mirror CALA CALB INA INB EN VBP VDD VSS

* enable
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* bias from VBP
XMBP NBP VBP VDD VDD sg13_lv_pmos w=2u l=1u  $ VBP unit, 10 uA
XMBS NB ENB NBP VDD sg13_lv_pmos w=2u l=0.13u  $ series switch, a few mV drop
XMBN NB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA diode, long for flat sinks
XMBO NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ holds the sinks off

* input level reference, VB sits one sense VSG below the target level
XRLV LVR VDD VSS rppd w=1u l=46u  $ 12 kohm, 120x XR1A: its drop at 1.2 mA, tracking the sheet
XMRT LVL VSS LVR VDD sg13_lv_pmos w=1u l=2u  $ and the Vdsat of the input device at 1.2 mA
XMRD VB VB LVL VDD sg13_lv_pmos w=4u l=0.5u  $ replica of the sense device at 1/10 of its current
XMRS VB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA

* side A input
XR1A SA VDD VSS rppd w=26u l=10u  $ 100 ohm cuts the noise at 0.38 mA; 0.12 V at 1.2 mA is what slow leaves
XM1A CALA YA SA SA sg13_lv_pmos w=800u l=0.3u ng=80  $ wide, so 1.2 mA saturates within the CALA drop; own well on SA
XCSA SA VSS cparasitic c=150f  $ well of XM1A
XMFA YA VB CALA VDD sg13_lv_pmos w=40u l=0.5u ng=2  $ common-gate sense, 10x XMRD
XMSA YA NB VSS VSS sg13_lv_nmos w=2u l=2u m=10  $ sense bias
XMOA YA EN VDD VDD sg13_lv_pmos w=1u l=0.13u  $ off: gate line to VDD
XCYA YA VSS cparasitic c=20f

* side A copy, its cascode servoed so that DA sits a little below the CALA level
* XMGA is wider than the sense device on purpose. At equal size the sense device's falling drain put DA up
* to 46 mV above CALA at 1.1 mA (slow, 85 C) and the copy left saturation.
XR2A SCA VDD VSS rppd w=26u l=10u  $ as XR1A
XM2A DA YA SCA SCA sg13_lv_pmos w=800u l=0.3u ng=80  $ copy of XM1A
XCSCA SCA VSS cparasitic c=150f
XMCA INA ZA DA DA sg13_lv_pmos w=320u l=0.2u ng=32  $ own well on DA and wide, so its VSG fits under the lowered CALA at 1.1 mA
XCDA DA VSS cparasitic c=60f  $ well of XMCA
XMGA GA VB DA VDD sg13_lv_pmos w=120u l=0.5u ng=6  $ 3x XMFA, so DA settles 15 to 160 mV below CALA
XMNA GA GA VSS VSS sg13_lv_nmos w=16u l=1u ng=4  $ 1:1 with XMMA, long for a flat copy of the XMGA current
XMMA ZA GA VSS VSS sg13_lv_nmos w=16u l=1u ng=4  $ sinks the XMGA current against XMHA; wide, so ZA can fall to 0.1 V at slow
XMHA ZA VBP VDD VDD sg13_lv_pmos w=2u l=1u m=10  $ ten VBP units, 100 uA as XMSA
XMZA ZA EN VDD VDD sg13_lv_pmos w=1u l=0.13u  $ off: cascode gate to VDD
XCZA ZA VSS cap_cmim w=20u l=20u  $ dominant pole of the servo, the only large capacitance on ZA so that the loop bandwidth is set here

* side B input
XR1B SB VDD VSS rppd w=26u l=10u  $ as side A
XM1B CALB YB SB SB sg13_lv_pmos w=800u l=0.3u ng=80
XCSB SB VSS cparasitic c=150f
XMFB YB VB CALB VDD sg13_lv_pmos w=40u l=0.5u ng=2
XMSB YB NB VSS VSS sg13_lv_nmos w=2u l=2u m=10
XMOB YB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XCYB YB VSS cparasitic c=20f

* side B copy
XR2B SCB VDD VSS rppd w=26u l=10u
XM2B DB YB SCB SCB sg13_lv_pmos w=800u l=0.3u ng=80  $ copy of XM1B
XCSCB SCB VSS cparasitic c=150f
XMCB INB ZB DB DB sg13_lv_pmos w=320u l=0.2u ng=32  $ as XMCA
XCDB DB VSS cparasitic c=60f
XMGB GB VB DB VDD sg13_lv_pmos w=120u l=0.5u ng=6
XMNB GB GB VSS VSS sg13_lv_nmos w=16u l=1u ng=4
XMMB ZB GB VSS VSS sg13_lv_nmos w=16u l=1u ng=4
XMHB ZB VBP VDD VDD sg13_lv_pmos w=2u l=1u m=10
XMZB ZB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XCZB ZB VSS cap_cmim w=20u l=20u

* wiring
XCCA CALA VSS cparasitic c=30f
XCCB CALB VSS cparasitic c=30f
XCIA INA VSS cparasitic c=30f
XCIB INB VSS cparasitic c=30f
.ends unasteer_mirror
