* unasteer_core: bias, arrays, drivers, mirror and comparator
.subckt unasteer_core VDD VSS IREF RANGE CLK EN STROBE LATCH DECIDE OUTP OUTN D_M3 C_M3 D_M2 C_M2 D_M1 C_M1 D_M0
+ C_M0 D_DM C_DM D_L5 C_L5 D_L4 C_L4 D_L3 C_L3 D_L2 C_L2 D_L1 C_L1 D_L0 C_L0 D_K1 C_K1 D_K0 C_K0 D_KA C_KA
+ D_S3 C_S3 D_S2 C_S2 D_S1 C_S1 D_S0 C_S0 D_SU C_SU OFS_SIGN OFS5 OFS4 OFS3 OFS2 OFS1 OFS0

* group bits into the drivers
XBD_M3 bd_m3 D_M3 VDD VSS sg13g2_buf_1
XBC_M3 bc_m3 C_M3 VDD VSS sg13g2_buf_1
XBD_M2 bd_m2 D_M2 VDD VSS sg13g2_buf_1
XBC_M2 bc_m2 C_M2 VDD VSS sg13g2_buf_1
XBD_M1 bd_m1 D_M1 VDD VSS sg13g2_buf_1
XBC_M1 bc_m1 C_M1 VDD VSS sg13g2_buf_1
XBD_M0 bd_m0 D_M0 VDD VSS sg13g2_buf_1
XBC_M0 bc_m0 C_M0 VDD VSS sg13g2_buf_1
XBD_DM bd_dm D_DM VDD VSS sg13g2_buf_1
XBC_DM bc_dm C_DM VDD VSS sg13g2_buf_1
XBD_L5 bd_l5 D_L5 VDD VSS sg13g2_buf_1
XBC_L5 bc_l5 C_L5 VDD VSS sg13g2_buf_1
XBD_L4 bd_l4 D_L4 VDD VSS sg13g2_buf_1
XBC_L4 bc_l4 C_L4 VDD VSS sg13g2_buf_1
XBD_L3 bd_l3 D_L3 VDD VSS sg13g2_buf_1
XBC_L3 bc_l3 C_L3 VDD VSS sg13g2_buf_1
XBD_L2 bd_l2 D_L2 VDD VSS sg13g2_buf_1
XBC_L2 bc_l2 C_L2 VDD VSS sg13g2_buf_1
XBD_L1 bd_l1 D_L1 VDD VSS sg13g2_buf_1
XBC_L1 bc_l1 C_L1 VDD VSS sg13g2_buf_1
XBD_L0 bd_l0 D_L0 VDD VSS sg13g2_buf_1
XBC_L0 bc_l0 C_L0 VDD VSS sg13g2_buf_1
XBD_K1 bd_k1 D_K1 VDD VSS sg13g2_buf_1
XBC_K1 bc_k1 C_K1 VDD VSS sg13g2_buf_1
XBD_K0 bd_k0 D_K0 VDD VSS sg13g2_buf_1
XBC_K0 bc_k0 C_K0 VDD VSS sg13g2_buf_1
XBD_KA bd_ka D_KA VDD VSS sg13g2_buf_1
XBC_KA bc_ka C_KA VDD VSS sg13g2_buf_1
XBD_S3 bd_s3 D_S3 VDD VSS sg13g2_buf_1
XBC_S3 bc_s3 C_S3 VDD VSS sg13g2_buf_1
XBD_S2 bd_s2 D_S2 VDD VSS sg13g2_buf_1
XBC_S2 bc_s2 C_S2 VDD VSS sg13g2_buf_1
XBD_S1 bd_s1 D_S1 VDD VSS sg13g2_buf_1
XBC_S1 bc_s1 C_S1 VDD VSS sg13g2_buf_1
XBD_S0 bd_s0 D_S0 VDD VSS sg13g2_buf_1
XBC_S0 bc_s0 C_S0 VDD VSS sg13g2_buf_1
XBD_SU bd_su D_SU VDD VSS sg13g2_buf_1
XBC_SU bc_su C_SU VDD VSS sg13g2_buf_1

* gated driver clock, inverted so that the drivers retime mid-cycle
XCKINV clkb_a CLK VDD VSS sg13g2_inv_4
XCKBUF clkb clkb_a VDD VSS sg13g2_buf_8
XCWCK clkb VSS cparasitic c=60f

* switch drivers
XDRV_M3 bd_m3 bc_m3 clkb sp_m3 sn_m3 sa_m3 sb_m3 VDD VSS unasteer_driver size=8
XDRV_M2 bd_m2 bc_m2 clkb sp_m2 sn_m2 sa_m2 sb_m2 VDD VSS unasteer_driver size=4
XDRV_M1 bd_m1 bc_m1 clkb sp_m1 sn_m1 sa_m1 sb_m1 VDD VSS unasteer_driver size=2
XDRV_M0 bd_m0 bc_m0 clkb sp_m0 sn_m0 sa_m0 sb_m0 VDD VSS unasteer_driver size=1
XDRV_DM bd_dm bc_dm clkb sp_dm sn_dm sa_dm sb_dm VDD VSS unasteer_driver size=1
XDRV_L5 bd_l5 bc_l5 clkb sp_l5 sn_l5 sa_l5 sb_l5 VDD VSS unasteer_driver size=0.5
XDRV_L4 bd_l4 bc_l4 clkb sp_l4 sn_l4 sa_l4 sb_l4 VDD VSS unasteer_driver size=0.25
XDRV_L3 bd_l3 bc_l3 clkb sp_l3 sn_l3 sa_l3 sb_l3 VDD VSS unasteer_driver size=0.15
XDRV_L2 bd_l2 bc_l2 clkb sp_l2 sn_l2 sa_l2 sb_l2 VDD VSS unasteer_driver size=0.1
XDRV_L1 bd_l1 bc_l1 clkb sp_l1 sn_l1 sa_l1 sb_l1 VDD VSS unasteer_driver size=0.1
XDRV_L0 bd_l0 bc_l0 clkb sp_l0 sn_l0 sa_l0 sb_l0 VDD VSS unasteer_driver size=0.1
XDRV_K1 bd_k1 bc_k1 clkb sp_k1 sn_k1 sa_k1 sb_k1 VDD VSS unasteer_driver size=0.1
XDRV_K0 bd_k0 bc_k0 clkb sp_k0 sn_k0 sa_k0 sb_k0 VDD VSS unasteer_driver size=0.1
XDRV_KA bd_ka bc_ka clkb sp_ka sn_ka sa_ka sb_ka VDD VSS unasteer_driver size=0.1
XDRV_S3 bd_s3 bc_s3 clkb sp_s3 sn_s3 sa_s3 sb_s3 VDD VSS unasteer_driver size=0.1
XDRV_S2 bd_s2 bc_s2 clkb sp_s2 sn_s2 sa_s2 sb_s2 VDD VSS unasteer_driver size=0.1
XDRV_S1 bd_s1 bc_s1 clkb sp_s1 sn_s1 sa_s1 sb_s1 VDD VSS unasteer_driver size=0.1
XDRV_S0 bd_s0 bc_s0 clkb sp_s0 sn_s0 sa_s0 sb_s0 VDD VSS unasteer_driver size=0.1
XDRV_SU bd_su bc_su clkb sp_su sn_su sa_su sb_su VDD VSS unasteer_driver size=0.1

* bias and current arrays
XBIAS IREF range_b vbn vbc vbp VDD VSS unasteer_bias
XBR range_b RANGE VDD VSS sg13g2_buf_1
XMSB OUTP OUTN cala calb vbn vbc sp_m0 sn_m0 sa_m0 sb_m0 sp_m1 sn_m1 sa_m1 sb_m1 sp_m2 sn_m2 sa_m2 sb_m2 sp_m3
+ sn_m3 sa_m3 sb_m3 sp_dm sn_dm sa_dm sb_dm VSS unasteer_msb_array
XLSB OUTP OUTN cala calb vbn vbc sp_l0 sn_l0 sa_l0 sb_l0 sp_l1 sn_l1 sa_l1 sb_l1 sp_l2 sn_l2 sa_l2 sb_l2 sp_l3
+ sn_l3 sa_l3 sb_l3 sp_l4 sn_l4 sa_l4 sb_l4 sp_l5 sn_l5 sa_l5 sb_l5 sp_k0 sn_k0 sa_k0 sb_k0 sp_k1 sn_k1 sa_k1
+ sb_k1 sp_ka sn_ka sa_ka sb_ka sp_s0 sn_s0 sa_s0 sb_s0 sp_s1 sn_s1 sa_s1 sb_s1 sp_s2 sn_s2 sa_s2 sb_s2 sp_s3
+ sn_s3 sa_s3 sb_s3 sp_su sn_su sa_su sb_su VSS unasteer_lsb_array

* calibration mirror and comparator
XMIR cala calb ina inb en_b vbp VDD VSS unasteer_mirror
XCMP ina inb en_b strobe_b latch_b ofs_sign_b ofs5_b ofs4_b ofs3_b ofs2_b ofs1_b ofs0_b DECIDE vbp VDD VSS unasteer_comparator
XBEN en_b EN VDD VSS sg13g2_buf_1
XBST strobe_b STROBE VDD VSS sg13g2_buf_1
XBLA latch_b LATCH VDD VSS sg13g2_buf_1
XBOS ofs_sign_b OFS_SIGN VDD VSS sg13g2_buf_1
XBO5 ofs5_b OFS5 VDD VSS sg13g2_buf_1
XBO4 ofs4_b OFS4 VDD VSS sg13g2_buf_1
XBO3 ofs3_b OFS3 VDD VSS sg13g2_buf_1
XBO2 ofs2_b OFS2 VDD VSS sg13g2_buf_1
XBO1 ofs1_b OFS1 VDD VSS sg13g2_buf_1
XBO0 ofs0_b OFS0 VDD VSS sg13g2_buf_1

* wiring between the blocks
XCW_OUTP OUTP VSS cparasitic c=80f
XCW_OUTN OUTN VSS cparasitic c=80f
XCW_CALA cala VSS cparasitic c=60f
XCW_CALB calb VSS cparasitic c=60f
XCW_VBN vbn VSS cparasitic c=40f
XCW_VBC vbc VSS cparasitic c=40f
XCW_VBP vbp VSS cparasitic c=30f
.ends unasteer_core
