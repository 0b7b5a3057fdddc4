* unasteer LSB array: binary LSB sources, CALDAC and SUBDAC, each with its own switch quad
.subckt unasteer_lsb_array OUTP OUTN CALA CALB VBN VBC SPL0 SNL0 SAL0 SBL0 SPL1 SNL1 SAL1 SBL1 SPL2 SNL2 SAL2 SBL2 SPL3 SNL3 SAL3 SBL3 SPL4 SNL4 SAL4 SBL4 SPL5 SNL5 SAL5 SBL5 SPK0 SNK0 SAK0 SBK0 SPK1 SNK1 SAK1 SBK1 SPKA SNKA SAKA SBKA SPS0 SNS0 SAS0 SBS0 SPS1 SNS1 SAS1 SBS1 SPS2 SNS2 SAS2 SBS2 SPS3 SNS3 SAS3 SBS3 SPSU SNSU SASU SBSU VSS

* one source of the array
* Every source is four array fingers in series, so its ratio to an MSB unit holds over corners.
* At 0.5 mA the top finger of a stack is at the edge of triode, so the stack current rises with its
* drain voltage more than an MSB unit's does. The cascodes are twice the MSB cascode density to lift
* the stack, and the fingers are 10 nm longer than an MSB finger, which lowers the stack current more
* in the 0.5 mA range than in the 2 mA range. Together they keep the ratio error within about 0.5 %
* in both ranges. The switches are twice the MSB switch density, which lifts the common source so
* that the raised stack keeps its cascode headroom. Switches and cascodes below 2 LSB are wider still,
* because narrow devices have a higher threshold and a larger mismatch, and the smallest sources had
* the least headroom of the array.
.subckt unasteer_lsb_source OUTP OUTN CALA CALB VBN VBC SP SN SA SB VSS
+ wsrc=1.5u ngsrc=1 wcas=1u lcas=0.3u ngcas=1 wsw=0.75u ngsw=1
XSRC1 SRC1 VBN VSS VSS sg13_lv_nmos w=wsrc l=2.51u ng=ngsrc
XSRC2 SRC2 VBN SRC1 VSS sg13_lv_nmos w=wsrc l=2.51u ng=ngsrc
XSRC3 SRC3 VBN SRC2 VSS sg13_lv_nmos w=wsrc l=2.51u ng=ngsrc
XSRC4 SRC VBN SRC3 VSS sg13_lv_nmos w=wsrc l=2.51u ng=ngsrc
XCAS COM VBC SRC VSS sg13_lv_nmos w=wcas l=lcas ng=ngcas
XSWP OUTP SP COM VSS sg13_lv_nmos w=wsw l=0.13u ng=ngsw
XSWN OUTN SN COM VSS sg13_lv_nmos w=wsw l=0.13u ng=ngsw
XSWA CALA SA COM VSS sg13_lv_nmos w=wsw l=0.13u ng=ngsw
XSWB CALB SB COM VSS sg13_lv_nmos w=wsw l=0.13u ng=ngsw
XCWC COM VSS cparasitic c=2f
.ends unasteer_lsb_source

* LSB array
XL0 OUTP OUTN CALA CALB VBN VBC SPL0 SNL0 SAL0 SBL0 VSS unasteer_lsb_source wsrc=1.5u ngsrc=1 wcas=2u lcas=0.3u ngcas=1 wsw=3u ngsw=1   $ 1 LSB: 15 um2 per LSB, the calibration ruler; wide cascode and switches for headroom
XL1 OUTP OUTN CALA CALB VBN VBC SPL1 SNL1 SAL1 SBL1 VSS unasteer_lsb_source wsrc=3u ngsrc=2 wcas=2u lcas=0.3u ngcas=1 wsw=3u ngsw=1   $ 2 LSB: array density
XL2 OUTP OUTN CALA CALB VBN VBC SPL2 SNL2 SAL2 SBL2 VSS unasteer_lsb_source wsrc=6u ngsrc=4 wcas=4u lcas=0.3u ngcas=1 wsw=6u ngsw=1   $ 4 LSB: array density
XL3 OUTP OUTN CALA CALB VBN VBC SPL3 SNL3 SAL3 SBL3 VSS unasteer_lsb_source wsrc=12u ngsrc=8 wcas=8u lcas=0.3u ngcas=1 wsw=12u ngsw=2   $ 8 LSB: array density
XL4 OUTP OUTN CALA CALB VBN VBC SPL4 SNL4 SAL4 SBL4 VSS unasteer_lsb_source wsrc=24u ngsrc=16 wcas=16u lcas=0.3u ngcas=2 wsw=24u ngsw=3   $ 16 LSB: array density
XL5 OUTP OUTN CALA CALB VBN VBC SPL5 SNL5 SAL5 SBL5 VSS unasteer_lsb_source wsrc=48u ngsrc=32 wcas=32u lcas=0.3u ngcas=4 wsw=48u ngsw=6   $ 32 LSB: 32 carry sigma 0.1 LSB at 0.5 mA

* CALDAC
XK0 OUTP OUTN CALA CALB VBN VBC SPK0 SNK0 SAK0 SBK0 VSS unasteer_lsb_source wsrc=0.375u ngsrc=1 wcas=0.6u lcas=0.36u ngcas=1 wsw=1.5u ngsw=1   $ 0.25 LSB: quarter LSB, narrow fingers; 0.6 um cascode and 1.5 um switches against their threshold mismatch
XK1 OUTP OUTN CALA CALB VBN VBC SPK1 SNK1 SAK1 SBK1 VSS unasteer_lsb_source wsrc=0.75u ngsrc=1 wcas=1.5u lcas=0.3u ngcas=1 wsw=3u ngsw=1   $ 0.5 LSB: half LSB; 1.5 um cascode and 3 um switches against their threshold mismatch
XKA OUTP OUTN CALA CALB VBN VBC SPKA SNKA SAKA SBKA VSS unasteer_lsb_source wsrc=0.375u ngsrc=1 wcas=0.6u lcas=0.36u ngcas=1 wsw=1.5u ngsw=1   $ 0.25 LSB: always-on quarter LSB, as K0

* SUBDAC
XS0 OUTP OUTN CALA CALB VBN VBC SPS0 SNS0 SAS0 SBS0 VSS unasteer_lsb_source wsrc=0.375u ngsrc=1 wcas=0.6u lcas=0.36u ngcas=1 wsw=1.5u ngsw=1   $ 0.25 LSB: quarter LSB, as K0
XS1 OUTP OUTN CALA CALB VBN VBC SPS1 SNS1 SAS1 SBS1 VSS unasteer_lsb_source wsrc=0.75u ngsrc=1 wcas=1.5u lcas=0.3u ngcas=1 wsw=3u ngsw=1   $ 0.5 LSB: half LSB, as K1
XS2 OUTP OUTN CALA CALB VBN VBC SPS2 SNS2 SAS2 SBS2 VSS unasteer_lsb_source wsrc=1.5u ngsrc=1 wcas=2u lcas=0.3u ngcas=1 wsw=3u ngsw=1   $ 1 LSB: one LSB, as L0
XS3 OUTP OUTN CALA CALB VBN VBC SPS3 SNS3 SAS3 SBS3 VSS unasteer_lsb_source wsrc=3u ngsrc=2 wcas=2u lcas=0.3u ngcas=1 wsw=3u ngsw=1   $ 2 LSB: two LSB, as L1
XSU OUTP OUTN CALA CALB VBN VBC SPSU SNSU SASU SBSU VSS unasteer_lsb_source wsrc=0.375u ngsrc=1 wcas=0.6u lcas=0.36u ngcas=1 wsw=1.5u ngsw=1   $ 0.25 LSB: quarter LSB, as K0

* wiring
XCWOUTP OUTP VSS cparasitic c=40f
XCWOUTN OUTN VSS cparasitic c=40f
XCWCALA CALA VSS cparasitic c=40f
XCWCALB CALB VSS cparasitic c=40f
XCWVBN VBN VSS cparasitic c=30f
XCWVBC VBC VSS cparasitic c=30f

.ends unasteer_lsb_array
