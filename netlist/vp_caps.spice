.subckt vp_caps CIT_P CIB_P CIT_N CIB_N CST_P CSB_P CST_N CSB_N CMT CMB_P CMB_N CHT_P CHT_N VSS
* unit: cap_cmim 8.16 x 8.16 um, about 101 fF, each its own instance so that each draws its own
* mismatch; PLUS is the top plate. The drawn array's dummies are not in this schematic.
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
