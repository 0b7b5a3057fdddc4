* Current comparator: regenerative NMOS load on the mirror outputs, shorted in reset
.subckt unasteer_comparator INA INB EN STROBE DECIDE VBP VDD VSS

* enable inverter
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* input load: diode plus 2x cross device, common mode absorbed, difference regenerates
XMDA INA INA VSS VSS sg13_lv_nmos w=40u l=0.25u ng=8  $ INA near 0.55 V at 1.1 mA, slow corner, inside the cascode range
XMKA INA INB FOOT VSS sg13_lv_nmos w=80u l=0.25u ng=16  $ 2x XMDA, outruns the output conductance of both
XMDB INB INB VSS VSS sg13_lv_nmos w=40u l=0.25u ng=8
XMKB INB INA FOOT VSS sg13_lv_nmos w=80u l=0.25u ng=16

* input bias, 100 uA per side from ten VBP units
* The copies carry only the routed current. At 31 uA the latch then resolved, but the output devices were
* barely on and DECIDE needed over 20 ns at the slow corner.
XMQA QA VBP VDD VDD sg13_lv_pmos w=2u l=1u m=10
XMWA INA ENB QA VDD sg13_lv_pmos w=4u l=0.13u
XMQB QB VBP VDD VDD sg13_lv_pmos w=2u l=1u m=10
XMWB INB ENB QB VDD sg13_lv_pmos w=4u l=0.13u

* reset while STROBE is low: the cross pair is cut, so the diodes alone load INA and INB.
* A switch between INA and INB was tried first and is too weak near mid supply at the slow corner.
XMFT FOOT STROBE VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12  $ tens of ohms at 1.5 mA

* off state
XMGA INA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMGB INB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output stage, DECIDE low in reset
* The cascodes keep the unequal swings of OA and OB off INA and INB, so the release kick is common and
* the threshold needs no trim.
XMOA SA INA VSS VSS sg13_lv_nmos w=1u l=0.25u
XMOB SB INB VSS VSS sg13_lv_nmos w=1u l=0.25u
XMXA OA EN SA VSS sg13_lv_nmos w=1u l=0.13u
XMXB OB EN SB VSS sg13_lv_nmos w=1u l=0.13u
XMLB OB OB VDD VDD sg13_lv_pmos w=2u l=0.25u
XMLA OA OB VDD VDD sg13_lv_pmos w=4u l=0.25u  $ 2x XMLB, so a balanced input leaves OA high and DECIDE low
XMUS OA STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMUE OA EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMVS OB STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u  $ OB is pulled up too, so the release kicks INA and INB alike
XMVE OB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMDN DECIDE OA VSS VSS sg13_lv_nmos w=1u l=0.13u
XMDP DECIDE OA VDD VDD sg13_lv_pmos w=2u l=0.13u

* wiring
XCIA INA VSS cparasitic c=30f
XCIB INB VSS cparasitic c=30f
XCOA OA VSS cparasitic c=5f
XCD DECIDE VSS cparasitic c=10f
.ends unasteer_comparator
