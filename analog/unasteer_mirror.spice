* Calibration mirror pair with regulated inputs and regulated-cascode copies
.subckt unasteer_mirror CALA CALB INA INB EN VBP VDD VSS

* enable
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* bias from VBP
XMBP NBP VBP VDD VDD sg13_lv_pmos w=2u l=1u  $ VBP unit, 10 uA
XMBS NB ENB NBP VDD sg13_lv_pmos w=2u l=0.13u  $ series switch, a few mV drop
XMBN NB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA diode, long for flat sinks
XMBO NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ holds the sinks off

* level reference, VB sits one sense VSG below the target level
XMRT LVL VSS VDD VDD sg13_lv_pmos w=1u l=1u  $ about 15 kohm, sets the level about 0.15 V below VDD
XMRD VB VB LVL VDD sg13_lv_pmos w=2u l=0.5u  $ replica of the sense device at 1/5 of its current
XMRS VB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA

* side A input
XM1A CALA YA VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12  $ 1.06 mA at VDS 0.12 V in triode, slow corner
XMFA YA VB CALA VDD sg13_lv_pmos w=10u l=0.5u  $ common-gate sense, 5x XMRD
XMSA YA NB VSS VSS sg13_lv_nmos w=2u l=2u m=5  $ 50 uA sense bias
XMOA YA EN VDD VDD sg13_lv_pmos w=1u l=0.13u  $ off: gate line to VDD
XCYA YA VSS cparasitic c=20f

* side A copy
XM2A DA YA VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12  $ copy of XM1A
XMCA INA WA DA VDD sg13_lv_pmos w=120u l=0.2u ng=10  $ cascode, VSG below 0.6 V at 1.1 mA, slow corner

* side A cascode regulator, holds DA at the CALA level
XMPA KA DA TA VSS sg13_lv_nmos w=2u l=2u  $ 4 um2, high VGS leaves the load room
XMRA ZA CALA TA VSS sg13_lv_nmos w=2u l=2u
XMTA TA NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA tail
XMKA KA KA VDD VDD sg13_lv_pmos w=8u l=0.5u  $ low VSG keeps the pair out of triode at the slow corner
XMLA ZA KA VDD VDD sg13_lv_pmos w=8u l=0.5u
XMGA WA ZA VDD VDD sg13_lv_pmos w=16u l=0.5u  $ 2x XMKA, no systematic offset at 10 uA
XMWA WA NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA
XCMA WA ZA cap_cmim w=7u l=7u  $ Miller compensation, about 75 fF

* side B input
XM1B CALB YB VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12  $ as side A
XMFB YB VB CALB VDD sg13_lv_pmos w=10u l=0.5u
XMSB YB NB VSS VSS sg13_lv_nmos w=2u l=2u m=5
XMOB YB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XCYB YB VSS cparasitic c=20f

* side B copy
XM2B DB YB VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12  $ copy of XM1B
XMCB INB WB DB VDD sg13_lv_pmos w=120u l=0.2u ng=10  $ cascode, VSG below 0.6 V at 1.1 mA, slow corner

* side B cascode regulator, holds DB at the CALB level
XMPB KB DB TB VSS sg13_lv_nmos w=2u l=2u  $ 4 um2, high VGS leaves the load room
XMRB ZB CALB TB VSS sg13_lv_nmos w=2u l=2u
XMTB TB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA tail
XMKB KB KB VDD VDD sg13_lv_pmos w=8u l=0.5u  $ low VSG keeps the pair out of triode at the slow corner
XMLB ZB KB VDD VDD sg13_lv_pmos w=8u l=0.5u
XMGB WB ZB VDD VDD sg13_lv_pmos w=16u l=0.5u  $ 2x XMKB, no systematic offset at 10 uA
XMWB WB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA
XCMB WB ZB cap_cmim w=7u l=7u  $ Miller compensation, about 75 fF

* wiring
XCCA CALA VSS cparasitic c=30f
XCCB CALB VSS cparasitic c=30f
XCIA INA VSS cparasitic c=30f
XCIB INB VSS cparasitic c=30f
.ends unasteer_mirror
