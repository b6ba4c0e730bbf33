* Guelift lane bias

.subckt gl_bias PBL VX VGP VDDH VSS NBIAS BOOST VALID PRE

* Sink the lines' currents from the reference
* Each line carries eleven (PBL) or five (VX and VGP) reference units, and its diodes are as many units wide, so
* the levels are those of one unit while the lines settle under the lanes' gates in a few us rather than tens.
XMs1 VX NBIAS s1 VSS sg13_lv_nmos w=0.5u l=10u m=5 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMs2 s1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u m=5 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMt1 PBL NBIAS t1 VSS sg13_lv_nmos w=0.5u l=10u m=11 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMt2 t1 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u m=11 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* Mirror one into the lanes' sources
XMl1 PBL PBL VDDH VDDH sg13_lv_pmos w=0.15u l=20u m=11 as=0.05p ad=0.05p ps=1u pd=1u

* Replicate the lanes' pull-up at rest and the follower above it
XMr1 VGP VGP VDDH VDDH sg13_lv_pmos w=3u l=0.13u m=5 as=0.54p ad=0.54p ps=3.36u pd=3.36u     $ two lane pull-ups wide a unit, so a lane rests at half a unit
XMr2 VX VX VGP VDDH sg13_lv_pmos w=1u l=0.5u m=5 as=0.18p ad=0.18p ps=2.36u pd=2.36u

* Decouple the lines against the lanes' edges
* PBL and VGP sit a gate-source voltage below VDDH, so their capacitors go to VDDH: a VDDH ramp then moves the
* lines with it, where a capacitor to VSS left them lagging by tens of mV on nA diodes.
* VX takes the followers' gate charge as eight lanes rise together, and GP's return after the edge follows VX, so
* VX carries ten times more. Its capacitor goes to VSS, so that at power-up its diode charges it from below at
* once; from VDDH, five units would take tens of us to pull it down.
XCx VX VSS cap_cmim w=18u l=18u     $ 0.5 pF holds VX within 12 mV of eight rising edges at fs_hot; 1 pF took start-up to 11.9 us at ss_cold (doc/notes/bank-switching.md)
XCp PBL VDDH cap_cmim w=6u l=6u
XCg VGP VDDH cap_cmim w=6u l=6u

* Detect the lanes' offset switching on
XMa1 offn BOOST a1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.06p ps=1.3u pd=0.7u
XMa2 a1 VALID VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.1p ps=0.7u pd=1.3u
XMa3 offn BOOST VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMa4 offn VALID VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMa7 a1 VALID VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u     $ holds the stack node while VALID is low, so it never sits a few mV past a rail
XMa5 offp offn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMa6 offp offn VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* Time the preset window
* A copy of the reference discharges the timing node, so the window is about 300 ns long at ss_cold and tracks
* the lanes' offset current. It closes before VDDL, rising at 1 V/us from the VALID trip, reaches the BOOST trip. The node is set high again at once whenever the offset is switched off.
XMd1 timer offp VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMd2 timer offp d2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.06p ps=1.3u pd=0.7u
XMd3 d2 NBIAS VSS VSS sg13_lv_nmos w=1u l=10u as=0.18p ad=0.18p ps=2.36u pd=2.36u
XMdh d2 offn VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u     $ holds d2 while the offset is off and before the reference starts
XCd timer VSS cap_cmim w=1.5u l=1.5u

* Snap the timer's slow ramp
* Once the inverter starts to flip, XMd6 pulls the timer down, so the window closes in a few ns.
XMd4 expired timer VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMd5 expired timer VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMd6 d2 expired VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u      $ acts through XMd2, so it is off with the offset and XMd1 resets the timer unopposed

* Pull PRE low while the offset is on and the timer has not expired
XMw1 window offn w1 VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.06p ps=1.3u pd=0.7u
XMw2 w1 expired VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.06p ad=0.1p ps=0.7u pd=1.3u
XMw7 w1 expired VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u     $ holds the stack node once the timer has expired
XMw3 window offn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMw4 window expired VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMw5 PRE window VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMw6 PRE window VDDH VDDH sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* Estimate wires
XWx VX VSS cparasitic c=3f
XWp PBL VSS cparasitic c=3f
XWg VGP VSS cparasitic c=1f
XWr PRE VSS cparasitic c=1f
.ends gl_bias
