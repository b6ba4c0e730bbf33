* Guelift lane bias

.subckt gl_bias PBL VX VGP VDDH VSS NBIAS

* Sink two equal currents from the reference
XMs1 VX NBIAS s1 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMs2 s1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMt1 PBL NBIAS t1 VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMt2 t1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* Mirror one into the lanes' sources
XMl1 PBL PBL VDDH VDDH sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=1u pd=1u

* Replicate the lanes' pull-up at rest and the follower above it
XMr1 VGP VGP VDDH VDDH sg13_lv_pmos w=3u l=0.13u as=0.54p ad=0.54p ps=3.36u pd=3.36u     $ two lane pull-ups wide, so a lane rests at half this unit
XMr2 VX VX VGP VDDH sg13_lv_pmos w=1u l=0.5u as=0.18p ad=0.18p ps=2.36u pd=2.36u

* Decouple the lines against the lanes' edges
* Every line's capacitor goes to VSS, so the lines start low at power-up and their diodes pull them up fast.
XCx VX VSS cap_cmim w=6u l=6u
XCp PBL VSS cap_cmim w=6u l=6u
XCg VGP VSS cap_cmim w=6u l=6u

* Estimate wires
XWx VX VSS cparasitic c=3f
XWp PBL VSS cparasitic c=3f
XWg VGP VSS cparasitic c=1f
.ends gl_bias
