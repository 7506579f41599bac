* Each bit puts 2 fF on its match line and 1 fF on each search line. Every storage node has
* 1 fF, and the D1 node of word 0's bits 0 and 5 couples to its SL by kick_near and kick_far.
* The compare stacks are switches, and an off switch holds each storage node.
.subckt tincup_tile BL1_0 BL1B_0 BL2_0 BL2B_0 BL1_1 BL1B_1 BL2_1 BL2B_1 BL1_2 BL1B_2 BL2_2 BL2B_2 BL1_3 BL1B_3 BL2_3 BL2B_3 BL1_4 BL1B_4 BL2_4 BL2B_4 BL1_5 BL1B_5 BL2_5 BL2B_5 SL0 SL1 SL2 SL3 SL4 SL5 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 WL0 WL1 ML0 ML1 VGND0 VGND1 VDD VSS
XA00 xw0b0_xcompare_NA xw0b0_D1 ML0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA00 VGND0 SLB0 xw0b0_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB00 xw0b0_xcompare_NB SL0 VGND0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB00 ML0 xw0b0_D2 xw0b0_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD100 xw0b0_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B00 xw0b0_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD200 xw0b0_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B00 xw0b0_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML00 ML0 VSS 2f
CSL00 SL0 VSS 1f
CSLB00 SLB0 VSS 1f
CD1B00 xw0b0_D1B VSS 1f
CD200 xw0b0_D2 VSS 1f
CD2B00 xw0b0_D2B VSS 1f
CD100 xw0b0_D1 VSS {1e-15-kick_near}
CK00 xw0b0_D1 SL0 {kick_near}
XA01 xw0b1_xcompare_NA xw0b1_D1 ML0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA01 VGND0 SLB1 xw0b1_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB01 xw0b1_xcompare_NB SL1 VGND0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB01 ML0 xw0b1_D2 xw0b1_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD101 xw0b1_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B01 xw0b1_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD201 xw0b1_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B01 xw0b1_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML01 ML0 VSS 2f
CSL01 SL1 VSS 1f
CSLB01 SLB1 VSS 1f
CD1B01 xw0b1_D1B VSS 1f
CD201 xw0b1_D2 VSS 1f
CD2B01 xw0b1_D2B VSS 1f
CD101 xw0b1_D1 VSS 1f
XA02 xw0b2_xcompare_NA xw0b2_D1 ML0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA02 VGND0 SLB2 xw0b2_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB02 xw0b2_xcompare_NB SL2 VGND0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB02 ML0 xw0b2_D2 xw0b2_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD102 xw0b2_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B02 xw0b2_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD202 xw0b2_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B02 xw0b2_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML02 ML0 VSS 2f
CSL02 SL2 VSS 1f
CSLB02 SLB2 VSS 1f
CD1B02 xw0b2_D1B VSS 1f
CD202 xw0b2_D2 VSS 1f
CD2B02 xw0b2_D2B VSS 1f
CD102 xw0b2_D1 VSS 1f
XA03 xw0b3_xcompare_NA xw0b3_D1 ML0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA03 VGND0 SLB3 xw0b3_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB03 xw0b3_xcompare_NB SL3 VGND0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB03 ML0 xw0b3_D2 xw0b3_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD103 xw0b3_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B03 xw0b3_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD203 xw0b3_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B03 xw0b3_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML03 ML0 VSS 2f
CSL03 SL3 VSS 1f
CSLB03 SLB3 VSS 1f
CD1B03 xw0b3_D1B VSS 1f
CD203 xw0b3_D2 VSS 1f
CD2B03 xw0b3_D2B VSS 1f
CD103 xw0b3_D1 VSS 1f
XA04 xw0b4_xcompare_NA xw0b4_D1 ML0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA04 VGND0 SLB4 xw0b4_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB04 xw0b4_xcompare_NB SL4 VGND0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB04 ML0 xw0b4_D2 xw0b4_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD104 xw0b4_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B04 xw0b4_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD204 xw0b4_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B04 xw0b4_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML04 ML0 VSS 2f
CSL04 SL4 VSS 1f
CSLB04 SLB4 VSS 1f
CD1B04 xw0b4_D1B VSS 1f
CD204 xw0b4_D2 VSS 1f
CD2B04 xw0b4_D2B VSS 1f
CD104 xw0b4_D1 VSS 1f
XA05 xw0b5_xcompare_NA xw0b5_D1 ML0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA05 VGND0 SLB5 xw0b5_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB05 xw0b5_xcompare_NB SL5 VGND0 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB05 ML0 xw0b5_D2 xw0b5_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD105 xw0b5_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B05 xw0b5_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD205 xw0b5_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B05 xw0b5_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML05 ML0 VSS 2f
CSL05 SL5 VSS 1f
CSLB05 SLB5 VSS 1f
CD1B05 xw0b5_D1B VSS 1f
CD205 xw0b5_D2 VSS 1f
CD2B05 xw0b5_D2B VSS 1f
CD105 xw0b5_D1 VSS {1e-15-kick_far}
CK05 xw0b5_D1 SL5 {kick_far}
XA10 xw1b0_xcompare_NA xw1b0_D1 ML1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA10 VGND1 SLB0 xw1b0_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB10 xw1b0_xcompare_NB SL0 VGND1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB10 ML1 xw1b0_D2 xw1b0_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD110 xw1b0_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B10 xw1b0_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD210 xw1b0_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B10 xw1b0_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML10 ML1 VSS 2f
CSL10 SL0 VSS 1f
CSLB10 SLB0 VSS 1f
CD1B10 xw1b0_D1B VSS 1f
CD210 xw1b0_D2 VSS 1f
CD2B10 xw1b0_D2B VSS 1f
CD110 xw1b0_D1 VSS 1f
XA11 xw1b1_xcompare_NA xw1b1_D1 ML1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA11 VGND1 SLB1 xw1b1_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB11 xw1b1_xcompare_NB SL1 VGND1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB11 ML1 xw1b1_D2 xw1b1_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD111 xw1b1_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B11 xw1b1_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD211 xw1b1_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B11 xw1b1_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML11 ML1 VSS 2f
CSL11 SL1 VSS 1f
CSLB11 SLB1 VSS 1f
CD1B11 xw1b1_D1B VSS 1f
CD211 xw1b1_D2 VSS 1f
CD2B11 xw1b1_D2B VSS 1f
CD111 xw1b1_D1 VSS 1f
XA12 xw1b2_xcompare_NA xw1b2_D1 ML1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA12 VGND1 SLB2 xw1b2_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB12 xw1b2_xcompare_NB SL2 VGND1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB12 ML1 xw1b2_D2 xw1b2_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD112 xw1b2_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B12 xw1b2_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD212 xw1b2_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B12 xw1b2_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML12 ML1 VSS 2f
CSL12 SL2 VSS 1f
CSLB12 SLB2 VSS 1f
CD1B12 xw1b2_D1B VSS 1f
CD212 xw1b2_D2 VSS 1f
CD2B12 xw1b2_D2B VSS 1f
CD112 xw1b2_D1 VSS 1f
XA13 xw1b3_xcompare_NA xw1b3_D1 ML1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA13 VGND1 SLB3 xw1b3_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB13 xw1b3_xcompare_NB SL3 VGND1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB13 ML1 xw1b3_D2 xw1b3_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD113 xw1b3_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B13 xw1b3_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD213 xw1b3_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B13 xw1b3_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML13 ML1 VSS 2f
CSL13 SL3 VSS 1f
CSLB13 SLB3 VSS 1f
CD1B13 xw1b3_D1B VSS 1f
CD213 xw1b3_D2 VSS 1f
CD2B13 xw1b3_D2B VSS 1f
CD113 xw1b3_D1 VSS 1f
XA14 xw1b4_xcompare_NA xw1b4_D1 ML1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA14 VGND1 SLB4 xw1b4_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB14 xw1b4_xcompare_NB SL4 VGND1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB14 ML1 xw1b4_D2 xw1b4_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD114 xw1b4_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B14 xw1b4_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD214 xw1b4_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B14 xw1b4_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML14 ML1 VSS 2f
CSL14 SL4 VSS 1f
CSLB14 SLB4 VSS 1f
CD1B14 xw1b4_D1B VSS 1f
CD214 xw1b4_D2 VSS 1f
CD2B14 xw1b4_D2B VSS 1f
CD114 xw1b4_D1 VSS 1f
XA15 xw1b5_xcompare_NA xw1b5_D1 ML1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSA15 VGND1 SLB5 xw1b5_xcompare_NA VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XSB15 xw1b5_xcompare_NB SL5 VGND1 VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XB15 ML1 xw1b5_D2 xw1b5_xcompare_NB VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD115 xw1b5_D1 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD1B15 xw1b5_D1B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD215 xw1b5_D2 VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
XHD2B15 xw1b5_D2B VSS VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
CML15 ML1 VSS 2f
CSL15 SL5 VSS 1f
CSLB15 SLB5 VSS 1f
CD1B15 xw1b5_D1B VSS 1f
CD215 xw1b5_D2 VSS 1f
CD2B15 xw1b5_D2B VSS 1f
CD115 xw1b5_D1 VSS 1f
CVDD VDD VSS 1f
.ends
