* vp_caps: the cap_cmim arrays of one Veepath path (I2P resonator, "Low-Voltage Switched-Capacitor
* Resonators", section 6). Hand-written SPICE for IHP SG13G2.
*
* Unit: cap_cmim 8.16 um x 8.16 um = 66.6 um2, about 101 fF (1.5 fF/um2 plus 0.04 fF/um edge).
* Every unit is its own instance so that each draws its own mismatch (the kit's cmim mismatch is
* 1 %/sqrt(area/um2): 0.12 % a unit, 0.04 % for Ci, 3-sigma Cs/Ci ratio error about 0.15 %).
* Units are laid as a common-centroid array with a ring of dummies when the path is drawn; the
* dummies are not in this schematic yet.
* Plate order of cap_cmim: PLUS is the top plate, MINUS the bottom plate. Bottom plates go to the
* virtual grounds (VG) or VSS; top plates go to OTA outputs, VIN or the VREF charge branch.
*
* Ports:
*   CIT_P CIB_P CIT_N CIB_N   integrating caps Ci, top (OTA output) and bottom (switched to VG)
*   CST_P CSB_P CST_N CSB_N   input caps Cs, top (VIN / VREFC / shared) and bottom (VG)
*   CMT CMB_P CMB_N           common-mode correction caps Cm: shared top, bottoms on the VGs
*   CHT_P CHT_N               common-mode hold caps Ch: tops switched to the OTA outputs
*   VSS                       bottom of Ch
.subckt vp_caps CIT_P CIB_P CIT_N CIB_N CST_P CSB_P CST_N CSB_N CMT CMB_P CMB_N CHT_P CHT_N VSS
* Ci of the +y integrator: 10 units = 1.0 pF
XCIP0 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP1 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP2 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP3 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP4 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP5 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP6 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP7 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP8 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
XCIP9 CIT_P CIB_P cap_cmim w=8.16u l=8.16u
* Ci of the -y integrator: 10 units = 1.0 pF
XCIN0 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN1 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN2 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN3 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN4 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN5 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN6 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN7 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN8 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
XCIN9 CIT_N CIB_N cap_cmim w=8.16u l=8.16u
* Cs of the +y half: 20 units = 2·Ci, for unit path gain after top-plate sharing (R1)
XCSP0 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP1 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP2 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP3 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP4 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP5 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP6 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP7 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP8 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP9 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP10 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP11 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP12 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP13 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP14 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP15 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP16 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP17 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP18 CST_P CSB_P cap_cmim w=8.16u l=8.16u
XCSP19 CST_P CSB_P cap_cmim w=8.16u l=8.16u
* Cs of the -y half: 20 units = 2·Ci
XCSN0 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN1 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN2 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN3 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN4 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN5 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN6 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN7 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN8 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN9 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN10 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN11 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN12 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN13 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN14 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN15 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN16 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN17 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN18 CST_N CSB_N cap_cmim w=8.16u l=8.16u
XCSN19 CST_N CSB_N cap_cmim w=8.16u l=8.16u
* Cm, common-mode correction into the +y virtual ground: Ci/10
XCMP0 CMT CMB_P cap_cmim w=8.16u l=8.16u
* Cm, common-mode correction into the -y virtual ground: Ci/10
XCMN0 CMT CMB_N cap_cmim w=8.16u l=8.16u
* Ch, holds OUT_P from phase 2 for the common-mode loop
XCHP0 CHT_P VSS cap_cmim w=8.16u l=8.16u
* Ch, holds OUT_N from phase 2 for the common-mode loop
XCHN0 CHT_N VSS cap_cmim w=8.16u l=8.16u
.ends vp_caps
