* Current comparator: common-gate inputs, own-node voltage-current feedback, common-mode loop, clocked latch
.subckt unasteer_comparator INA INB EN STROBE LATCH OFS_SIGN OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 DECIDE VBP VDD VSS

* enable, strobe and latch inverters
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSTN STB STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSTP STB STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMLTN LTB LATCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLTP LTB LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u

* input level: INA and INB settle at NB, the level of a diode at about a quarter of the sinks' density at 1.1 mA
XMRC1 NRC VBP VDD VDD sg13_lv_pmos w=2u l=1u  $ VBP unit, 10 uA
XMRC2 VCG ENB NRC VDD sg13_lv_pmos w=2u l=0.13u
XMRC VCG VCG NB VSS sg13_lv_nmos w=20u l=2u ng=2  $ replica of XMCA at its density
XMRB NB NB VSS VSS sg13_lv_nmos w=2u l=1u m=2  $ 10 uA reference level for the inputs' common mode
XMRP VCG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* common-mode conductance at the inputs, split between INA and INB so that the difference does not see it
XMPA1 INA INA VSS VSS sg13_lv_nmos w=2u l=1u m=6  $ 30 uA with INA at NB
XMPA2 INA INB VSS VSS sg13_lv_nmos w=2u l=1u m=6
XMPB1 INB INB VSS VSS sg13_lv_nmos w=2u l=1u m=6
XMPB2 INB INA VSS VSS sg13_lv_nmos w=2u l=1u m=6

* common-mode loop: copies of XMRB on INA and INB, against a copy on NB, integrate on the sinks' gate NG
* The sinks' gates are the dominant pole. A rising input common mode turns the copies fully on, so NG is
* pulled up fast; it falls at 30 uA.
XMUA FU INA VSS VSS sg13_lv_nmos w=2u l=1u m=3  $ 15 uA with INA at NB
XMUB FU INB VSS VSS sg13_lv_nmos w=2u l=1u m=3
XMUD FU FU VDD VDD sg13_lv_pmos w=8u l=1u  $ long, so the loop's mirror copies its current flat
XMUM NG FU VDD VDD sg13_lv_pmos w=8u l=1u  $ as XMUD
XMUR NG NB VSS VSS sg13_lv_nmos w=2u l=1u m=6  $ 30 uA
XMUO NG ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMMA INA NG VSS VSS sg13_lv_nmos w=200u l=2u ng=20  $ common-mode sink, large against mismatch at 1.1 mA
XMMB INB NG VSS VSS sg13_lv_nmos w=200u l=2u ng=20

* difference path: common-gate devices into the gain nodes XA and XB
XMCA XA VCG INA VSS sg13_lv_nmos w=40u l=2u ng=4  $ 20 uA
XMCB XB VCG INB VSS sg13_lv_nmos w=40u l=2u ng=4

* gain node loads, split between XA and XB: diodes for the common mode, current sources for the difference
XMLA1 XA XA VDD VDD sg13_lv_pmos w=10u l=1u  $ 10 uA each half; equal halves cancel for the difference
XMLA2 XA XB VDD VDD sg13_lv_pmos w=10u l=1u  $ as XMLA1
XMLB1 XB XB VDD VDD sg13_lv_pmos w=10u l=1u  $ as XMLA1
XMLB2 XB XA VDD VDD sg13_lv_pmos w=10u l=1u  $ as XMLA1

* voltage-current feedback, each input fed back from its own gain node
XMDA INA XA VDD VDD sg13_lv_pmos w=2u l=1u  $ 15 to 30 uS: small, so 0.1 uA still moves XA by about 2 mV
XMDB INB XB VDD VDD sg13_lv_pmos w=2u l=1u  $ as XMDA

* reset while STROBE is low: inputs and gain nodes shorted
XMSI INA STB INB VSS sg13_lv_nmos w=10u l=0.13u ng=2  $ inputs near 0.3 V, where an NMOS alone shorts them well
XMSX XA STB XB VSS sg13_lv_nmos w=4u l=0.13u
XMSP XA STROBE XB VDD sg13_lv_pmos w=8u l=0.13u  $ gain nodes reach 0.9 V at fast, where the NMOS alone is weak

* latch, PMOS-input and clocked by LATCH; outputs held low while LATCH is low
XMLE TT ENB VDD VDD sg13_lv_pmos w=8u l=0.13u
XMTL TL LTB TT VDD sg13_lv_pmos w=8u l=0.13u  $ latch tail switch, as wide as the input pair
XMIA PA XA TL VDD sg13_lv_pmos w=8u l=0.25u  $ PMOS inputs suit the gain nodes' level of 0.5 to 0.9 V
XMIB PB XB TL VDD sg13_lv_pmos w=8u l=0.25u  $ as XMIA
XMXA OA OB PA VDD sg13_lv_pmos w=4u l=0.13u  $ cross-coupled pair at half the input width, fast regeneration
XMXB OB OA PB VDD sg13_lv_pmos w=4u l=0.13u
XMYA OA OB VSS VSS sg13_lv_nmos w=2u l=0.13u  $ NMOS half of the latch, balanced against XMXA
XMYB OB OA VSS VSS sg13_lv_nmos w=2u l=0.13u
XMZA PA LTB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMZB PB LTB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQA OA LTB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQB OB LTB VSS VSS sg13_lv_nmos w=1u l=0.13u

* output: OB rises when XB is the lower gain node, which is when INA carries more current
XIOA OAB OA VDD VSS sg13g2_inv_1
XIOB OBB OB VDD VSS sg13g2_inv_1
XIOD DECIDE OBB VDD VSS sg13g2_inv_1

* off state
XMGA INA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMGB INB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMGX XA EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMGY XB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMGA2 OA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMGB2 OB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* offset trim, binary 0.5 uA steps steered to either input, 31.5 uA in all
XMT0A N0 VBP VDD VDD sg13_lv_pmos w=2u l=10u  $ two 1 uA units in series: 0.5 uA
XMT0B T0 VBP N0 VDD sg13_lv_pmos w=2u l=10u
XMT1 T1 VBP VDD VDD sg13_lv_pmos w=2u l=10u  $ 1 uA unit, a tenth of the VBP device's density
XMT2 T2 VBP VDD VDD sg13_lv_pmos w=2u l=10u m=2
XMT3 T3 VBP VDD VDD sg13_lv_pmos w=2u l=10u m=4
XMT4 T4 VBP VDD VDD sg13_lv_pmos w=2u l=10u m=8
XMT5 T5 VBP VDD VDD sg13_lv_pmos w=2u l=10u m=16
XIT0 OB0 OFS0 VDD VSS sg13g2_inv_1
XIT1 OB1 OFS1 VDD VSS sg13g2_inv_1
XIT2 OB2 OFS2 VDD VSS sg13g2_inv_1
XIT3 OB3 OFS3 VDD VSS sg13g2_inv_1
XIT4 OB4 OFS4 VDD VSS sg13g2_inv_1
XIT5 OB5 OFS5 VDD VSS sg13g2_inv_1
XMS0 TS OB0 T0 VDD sg13_lv_pmos w=1u l=0.13u
XMS1 TS OB1 T1 VDD sg13_lv_pmos w=1u l=0.13u
XMS2 TS OB2 T2 VDD sg13_lv_pmos w=1u l=0.13u
XMS3 TS OB3 T3 VDD sg13_lv_pmos w=1u l=0.13u
XMS4 TS OB4 T4 VDD sg13_lv_pmos w=2u l=0.13u
XMS5 TS OB5 T5 VDD sg13_lv_pmos w=4u l=0.13u
XMTE TE ENB TS VDD sg13_lv_pmos w=4u l=0.13u
XISG SGB OFS_SIGN VDD VSS sg13g2_inv_1
XMTA INA SGB TE VDD sg13_lv_pmos w=4u l=0.13u
XMTB INB OFS_SIGN TE VDD sg13_lv_pmos w=4u l=0.13u

* wiring
XCIA INA VSS cparasitic c=30f
XCIB INB VSS cparasitic c=30f
XCXA XA VSS cparasitic c=10f
XCXB XB VSS cparasitic c=10f
XCG NG VSS cparasitic c=20f
XCOA OA VSS cparasitic c=5f
XCOB OB VSS cparasitic c=5f
XCD DECIDE VSS cparasitic c=10f
.ends unasteer_comparator
