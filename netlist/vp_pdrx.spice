.subckt vp_pdrx VDDA VSS PD PDI PDIB
* NMOS 0.13u long and doubled in series, PMOS 1u long: the lv devices' least off-leakage at ff_hot
* pull-down stack, each half a series pair of 0.13u devices (one 0.13u NMOS leaks 1.1 nA at ff_hot)
XMN1A SO PD n1a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN1B n1a PD nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN2A nm PD n2a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN2B n2a PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* NMOS feedback: sets VT+ (wider = more hysteresis); a series pair against leakage with PD high
XMN3A VDDA SO n3a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMN3B n3a SO nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* pull-up stack: PMOS are weaker per square, so wider; l = 1u for low off-leakage
XMP1 pm PD VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMP2 SO PD pm VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* PMOS feedback: sets VT-
XMP3 VSS SO pm VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* estimated wire load
CW1 SO VSS 2f
* PDI = !SO drives about 1 pF (bias start-up gates, OTAs, clock generator, sequencer): wide, so that
* it swings rail to rail in a few ns at every corner (pdrx bench)
XP4 PDI SO VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XN4A PDI SO n4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XN4B n4 SO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* PDIB = !PDI, a small load
XP5 PDIB PDI VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XN5A PDIB PDI n5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XN5B n5 PDI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends vp_pdrx
