* Current comparator: common-gate input, split-sink common-mode feedback, regenerative latch
.subckt unasteer_comparator INA INB EN STROBE OFS_SIGN OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 DECIDE VBP VDD VSS

* enable and strobe inverters
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSTN STB STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSTP STB STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u

* input level: INA and INB sit one R1 diode above VSS
* R1 runs at a tenth of the sinks' density at 31 uA, so XA stays above INA by about a Vdsat of XMCA at the
* lowest current; at 1.1 mA and 85 C the sinks then sit at the edge of saturation.
XMRU NR1 VBP VDD VDD sg13_lv_pmos w=2u l=1u  $ VBP unit, 10 uA
XMRW VCG ENB NR1 VDD sg13_lv_pmos w=2u l=0.13u
XMR2 VCG VCG NL VSS sg13_lv_nmos w=4u l=0.5u  $ replica of XMCA at its density
XMR1 NL NL VSS VSS sg13_lv_nmos w=80u l=0.5u ng=8  $ a fifth of the sinks' density at 10 uA sets INA near 0.1 to 0.3 V
XMRO VCG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* common-gate inputs, 100 uA each from ten VBP units
* At 1.1 mA the sinks' output conductance takes part of the difference current, so XMCA needs a large gm.
XMCA XA VCG INA VSS sg13_lv_nmos w=40u l=0.5u ng=4  $ common-gate input, 100 uA; just saturated at 31 uA, 85 C
XMCB XB VCG INB VSS sg13_lv_nmos w=40u l=0.5u ng=4  $ as XMCA
XMLA LA VBP VDD VDD sg13_lv_pmos w=2u l=1u m=10
XMWA XA ENB LA VDD sg13_lv_pmos w=8u l=0.13u
XMLB LB VBP VDD VDD sg13_lv_pmos w=2u l=1u m=10
XMWB XB ENB LB VDD sg13_lv_pmos w=8u l=0.13u

* sinks, each input split between XA and XB gates
* The halves see the common mode of XA and XB alone, so the sinks close the voltage-current loop for the
* common mode and the difference current is left to the common-gate devices and their drains.
XMNA1 INA XA VSS VSS sg13_lv_nmos w=40u l=0.25u ng=8  $ 1.1 mA with INA near 0.3 V at slow
XMNA2 INA XB VSS VSS sg13_lv_nmos w=40u l=0.25u ng=8  $ as XMNA1
XMNB1 INB XB VSS VSS sg13_lv_nmos w=40u l=0.25u ng=8  $ as XMNA1
XMNB2 INB XA VSS VSS sg13_lv_nmos w=40u l=0.25u ng=8  $ as XMNA1

* loop compensation, XA to INA feeds the sink current forward and keeps one dominant pole
XCCA XA INA cap_cmim w=10u l=10u  $ 150 fF: 80 to 118 deg of loop margin, 49 to 59 deg without
XCCB XB INB cap_cmim w=10u l=10u  $ as XCCA

* reset while STROBE is low: inputs and gain nodes shorted, latch head cut
XMSI INA STB INB VSS sg13_lv_nmos w=10u l=0.13u ng=2  $ INA sits near 0.2 V, so an NMOS alone shorts it well
XMSX XA STB XB VSS sg13_lv_nmos w=4u l=0.13u
XMSP XA STROBE XB VDD sg13_lv_pmos w=8u l=0.13u  $ XA reaches 0.7 V at slow, where the NMOS alone is nearly off

* latch while STROBE is high, cross-coupled on XA and XB
* XA and XB follow the sinks' gate voltage from 0.27 V (fast, 31 uA) to 0.57 V (slow, 1.1 mA), so a PMOS
* pair alone starves at the top and an NMOS pair alone at the bottom; both are used, each with its own tail.
XMHU HU VBP VDD VDD sg13_lv_pmos w=2u l=1u m=2  $ 20 uA
XMHW HW ENB HU VDD sg13_lv_pmos w=4u l=0.13u
XMHS HD STB HW VDD sg13_lv_pmos w=4u l=0.13u
XMHE HD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ parks HD low when off
XMKA XA XB HD VDD sg13_lv_pmos w=8u l=0.25u  $ 20 uA tail; a 60 uA latch decided -0.1 uA wrong at fast, 85 C
XMKB XB XA HD VDD sg13_lv_pmos w=8u l=0.25u
XMFU NU VBP VDD VDD sg13_lv_pmos w=2u l=1u  $ 10 uA into the foot mirror
XMFW NF1 ENB NU VDD sg13_lv_pmos w=2u l=0.13u
XMFD NF1 NF1 VSS VSS sg13_lv_nmos w=2u l=1u
XMFO NF1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMFT FT NF1 VSS VSS sg13_lv_nmos w=2u l=1u  $ 10 uA, well below the 100 uA of each common-gate device
XMFS FD STROBE FT VSS sg13_lv_nmos w=4u l=0.13u
XMJA XA XB FD VSS sg13_lv_nmos w=8u l=0.25u  $ as XMKA, for gain nodes near 0.6 V at slow
XMJB XB XA FD VSS sg13_lv_nmos w=8u l=0.25u

* off state
XMGA INA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMGB INB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMGX XA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMGY XB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output stage, DECIDE low in reset
XMOA SA XA VSS VSS sg13_lv_nmos w=1u l=0.25u
XMOB SB XB VSS VSS sg13_lv_nmos w=1u l=0.25u
XMXA OA EN SA VSS sg13_lv_nmos w=1u l=0.13u
XMXB OB EN SB VSS sg13_lv_nmos w=1u l=0.13u
XMPB OB OB VDD VDD sg13_lv_pmos w=2u l=0.25u
XMPA OA OB VDD VDD sg13_lv_pmos w=4u l=0.25u  $ 2x XMPB, so an unresolved latch leaves OA high and DECIDE low
XMUS OA STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMUE OA EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMVS OB STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMVE OB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMDN DECIDE OA VSS VSS sg13_lv_nmos w=1u l=0.13u
XMDP DECIDE OA VDD VDD sg13_lv_pmos w=2u l=0.13u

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
XCOA OA VSS cparasitic c=5f
XCD DECIDE VSS cparasitic c=10f
.ends unasteer_comparator
