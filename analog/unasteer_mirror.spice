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
XMRT LVL VSS VDD VDD sg13_lv_pmos w=1u l=1.6u  $ CALA and CALB 0.11 to 0.19 V below VDD
XMRD VB VB LVL VDD sg13_lv_pmos w=2u l=0.5u  $ replica of the sense device at 1/10 of its current
XMRS VB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA

* side A input
XM1A CALA YA VDD VDD sg13_lv_pmos w=800u l=0.3u ng=80  $ wide, so 1.2 mA saturates within the CALA drop
XMFA YA VB CALA VDD sg13_lv_pmos w=20u l=0.5u  $ common-gate sense, 10x XMRD
XMSA YA NB VSS VSS sg13_lv_nmos w=2u l=2u m=10  $ sense bias
XMOA YA EN VDD VDD sg13_lv_pmos w=1u l=0.13u  $ off: gate line to VDD
XCYA YA VSS cparasitic c=20f
XCMA CALA YA cap_cmim w=22u l=22u  $ 0.73 pF across XM1A splits the CALA and YA poles: over 55 deg with the arrays' 1.1 pF on CALA
XCBA YA VSS cparasitic c=10f  $ bottom plate of XCMA, on the slow node

* side A copy, its cascode servoed so that DA sits a little below the CALA level
* XMGA is wider than the sense device on purpose. At equal size the sense device's falling drain put DA up
* to 46 mV above CALA at 1.1 mA (slow, 85 C) and the copy left saturation.
XM2A DA YA VDD VDD sg13_lv_pmos w=800u l=0.3u ng=80  $ copy of XM1A
XMCA INA ZA DA VDD sg13_lv_pmos w=160u l=0.2u ng=16  $ wide, so INA keeps headroom at 1.1 mA
XMGA GA VB DA VDD sg13_lv_pmos w=60u l=0.5u ng=3  $ 3x XMFA, so DA settles 15 to 160 mV below CALA
XMNA GA GA VSS VSS sg13_lv_nmos w=4u l=1u  $ 1:1 with XMMA, long for a flat copy of the XMGA current
XMMA ZA GA VSS VSS sg13_lv_nmos w=4u l=1u  $ sinks the XMGA current against XMHA at ZA
XMHA ZA VBP VDD VDD sg13_lv_pmos w=2u l=1u m=10  $ ten VBP units, 100 uA as XMSA
XMZA ZA EN VDD VDD sg13_lv_pmos w=1u l=0.13u  $ off: cascode gate to VDD
XCZA ZA VSS cap_cmim w=20u l=20u  $ dominant pole of the servo, the only large capacitance on ZA so that the loop bandwidth is set here

* side B input
XM1B CALB YB VDD VDD sg13_lv_pmos w=800u l=0.3u ng=80  $ as side A
XMFB YB VB CALB VDD sg13_lv_pmos w=20u l=0.5u
XMSB YB NB VSS VSS sg13_lv_nmos w=2u l=2u m=10
XMOB YB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XCYB YB VSS cparasitic c=20f
XCMB CALB YB cap_cmim w=22u l=22u  $ as XCMA
XCBB YB VSS cparasitic c=10f

* side B copy
XM2B DB YB VDD VDD sg13_lv_pmos w=800u l=0.3u ng=80  $ copy of XM1B
XMCB INB ZB DB VDD sg13_lv_pmos w=160u l=0.2u ng=16  $ as XMCA
XMGB GB VB DB VDD sg13_lv_pmos w=60u l=0.5u ng=3
XMNB GB GB VSS VSS sg13_lv_nmos w=4u l=1u
XMMB ZB GB VSS VSS sg13_lv_nmos w=4u l=1u
XMHB ZB VBP VDD VDD sg13_lv_pmos w=2u l=1u m=10
XMZB ZB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XCZB ZB VSS cap_cmim w=20u l=20u

* wiring
XCCA CALA VSS cparasitic c=30f
XCCB CALB VSS cparasitic c=30f
XCIA INA VSS cparasitic c=30f
XCIB INB VSS cparasitic c=30f
.ends unasteer_mirror
