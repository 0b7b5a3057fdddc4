* Calibration mirror pair: regulated inputs, cascoded saturated copies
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
XMRT LVL VSS VDD VDD sg13_lv_pmos w=1u l=1.3u  $ sets the drop of CALA and CALB below VDD
XMRD VB VB LVL VDD sg13_lv_pmos w=2u l=0.5u  $ replica of the sense device at 1/10 of its current
XMRS VB NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA

* copy cascode bias
XMCT LVC VSS VDD VDD sg13_lv_pmos w=1u l=1.3u  $ same drop as XMRT, so DA sits near the CALA level
XMCD VC VC LVC VDD sg13_lv_pmos w=3u l=0.3u  $ one cascode VSG below that level
XMCS VC NB VSS VSS sg13_lv_nmos w=2u l=2u  $ 10 uA
XCVC VC VSS cap_cmim w=10u l=10u  $ holds VC against the comparator swing on INA and INB

* side A input
XM1A CALA YA VDD VDD sg13_lv_pmos w=200u l=0.3u ng=20  $ 1.1 mA near saturation with CALA 0.12 V below VDD
XMFA YA VB CALA VDD sg13_lv_pmos w=20u l=0.5u  $ common-gate sense, 10x XMRD
XMSA YA NB VSS VSS sg13_lv_nmos w=2u l=2u m=10  $ sense bias
XMOA YA EN VDD VDD sg13_lv_pmos w=1u l=0.13u  $ off: gate line to VDD
XCYA YA VSS cparasitic c=20f

* side A copy
XM2A DA YA VDD VDD sg13_lv_pmos w=200u l=0.3u ng=20  $ copy of XM1A
XMCA INA VC DA VDD sg13_lv_pmos w=60u l=0.3u ng=6  $ cascode keeps the comparator swing off DA and the gate line

* side B input
XM1B CALB YB VDD VDD sg13_lv_pmos w=200u l=0.3u ng=20  $ as side A
XMFB YB VB CALB VDD sg13_lv_pmos w=20u l=0.5u
XMSB YB NB VSS VSS sg13_lv_nmos w=2u l=2u m=10
XMOB YB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XCYB YB VSS cparasitic c=20f

* side B copy
XM2B DB YB VDD VDD sg13_lv_pmos w=200u l=0.3u ng=20  $ copy of XM1B
XMCB INB VC DB VDD sg13_lv_pmos w=60u l=0.3u ng=6  $ as XMCA

* wiring
XCCA CALA VSS cparasitic c=30f
XCCB CALB VSS cparasitic c=30f
XCIA INA VSS cparasitic c=30f
XCIB INB VSS cparasitic c=30f
.ends unasteer_mirror
