.subckt vp_path VDDA VSS VIN VREFQ VREFC VOUT NB PB PD RST CI TM SM SP SN SH RD CH RP RN
* VREFQ: OTA inputs only; VREFC: top plates, T-switch middles, common-mode loop
XOP VDDA VSS VREFQ VG_P OUT_P NB PB PD vp_ota
XON VDDA VSS VREFQ VG_N OUT_N NB PB PD vp_ota
XSW VSS VIN VREFC VOUT RST CI TM SM SP SN SH RD CH RP RN
+ OUT_P VG_P CIB_P CST_P OUT_N VG_N CIB_N CST_N CMT CHT_P CHT_N vp_sw
XC OUT_P CIB_P OUT_N CIB_N CST_P VG_P CST_N VG_N CMT VG_P VG_N CHT_P CHT_N VSS vp_caps
.ends vp_path
