* Guelift lane

.subckt gl_lane IN EN VALID BOOST OUT VDDL VDDH VSS PBL VX VGP VCASP PRE

* Decode the enables
* The offset follows VALID rather than EN, so an isolated lane keeps GA at its rest level for the release.
XMe1 enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMe2 enb EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u   $ long, to cut its leakage at ff_hot; no edge waits on it
XMe3 offn BOOST e3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.06p ps=1.3u pd=0.7u
XMe4 e3 VALID VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.1p ps=0.7u pd=1.3u
XMe7 e3 VALID VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u     $ holds e3 while VALID is low; left floating, VALID's fall took it below VSS
XMe5 offn BOOST VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMe6 offn VALID VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMe8 offp offn VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
XMe9 offp offn VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u

* Couple the input edge into both boosted gates
XCa GA IN cap_cmim w=3u l=3u           $ 13.5 fF on about 4 fF of gate, so GA takes about 0.75 of each edge
XCp GP IN cap_cmim w=4.2u l=4.2u       $ 26 fF on about 7 fF, a near 0.8, which is why XMpc is there

* Rest GA one diode drop above its input
* One long source, as long as five bias units in series, keeps XMn1's rest current down at ff_hot.
* The offset is cut by switching the source off and joining GA to IN through a transmission gate. An NMOS
* short alone held GA at IN only while IN was low: with IN high at VDDL 1.2 V the source lifted GA to VDDH.
* XMsh holds the node between the source and its switch at VDDH while the offset is cut. Left to the switch
* alone, that node took the 50 um channel's charge whenever PBL moved and reached -4 V at ss_cold.
XMsa sa PBL VDDH VDDH sg13_lv_pmos w=0.15u l=50u as=0.05p ad=0.05p ps=1u pd=1u
XMss GA offn sa VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
XMsh sa offp VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
XMda GA GA IN VSS sg13_lv_nmos w=1u l=0.13u as=0.18p ad=0.18p ps=2.36u pd=2.36u         $ offset diode, as wide as XMn1 so its rest current tracks
XMga GA offn IN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u         $ cuts the offset above the BOOST trip and while VDDL is not valid
XMgb GA offp IN VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u        $ passes a high IN, which XMga cannot, so GA never floats while cut

* Preset GA when the offset is switched on
* The bias block pulls PRE low for a few hundred ns after BOOST and VALID are both high, so this short copy of
* XMsa lifts GA by its offset in about 150 ns rather than microseconds.
XMsk sk PBL VDDH VDDH sg13_lv_pmos w=0.15u l=0.75u as=0.05p ad=0.05p ps=1u pd=1u      $ about 60 times XMsa, few enough that the keeper still holds N1
XMsw GA PRE sk VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u

* Rest GP just under the PMOS threshold
* The follower has the density of the bias block's replica, so GP rests at VGP, where XMr1 sits.
XMsp GP PBL VDDH VDDH sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=1u pd=1u
XMfp IN VX GP VDDH sg13_lv_pmos w=1u l=0.5u as=0.18p ad=0.18p ps=2.36u pd=2.36u          $ returns GP to rest after a rising edge, and pulls GP down with IN on a falling one; long for little DIBL

* Catch GP one threshold under its rest level
* A falling edge at VDDL 1.2 V throws GP about 1 V down. The diode from the rest line brings it back within
* nanoseconds, so that the lane still works once VDDL has scaled down. At 0.5 V it stays off.
XMgd GP GP VGP VDDH sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* Pull N1 down and up
XMn1 N1 GA foot VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.15p ad=0.1p ps=1.6u pd=1.1u
XMn2 N1 IN foot VSS sg13_lv_nmos w=0.2u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u     $ direct pull-down for VDDL just above the BOOST trip, where GA has no offset
XMnf foot EN VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.54p ad=0.54p ps=3.36u pd=3.36u     $ footer, off while isolated; below XMn1, so foot stays at ground in use
XMnd foot enb VDDH VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u       $ ties foot to VDDH while the footer is off, so XMn1 cannot pull N1 down against XMcl; not to N1, which XMnf would pull to ground through it while EN rises and enb is still high
XMp1 pc GP VDDH VDDH sg13_lv_pmos w=1.5u l=0.13u as=0.27p ad=0.27p ps=1.86u pd=1.86u    $ small, so that GP's coupling ratio is high
XMpc N1 VCASP pc VDDH sg13_lv_pmos w=3u l=0.13u as=0.54p ad=0.54p ps=3.36u pd=3.36u   $ cascode, holds pc above VCASP while GP rises past VDDH

* Hold N1 high and clear it while isolated
XMkh N1 N2 kl VDDH sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=1u pd=1u
XMkl kl VSS VDDH VDDH sg13_lv_pmos w=0.15u l=4u as=0.05p ad=0.05p ps=1u pd=1u             $ limits the keeper, so XMn1 wins easily; its long gate sits on VDDH and VSS, not on N1
XMcl N1 EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.3u pd=1.3u   $ 0.3 um long for leakage; it has the whole isolation time to set N1

* Resolve a steady low input
XMib inb IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
XMip inb IN VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
XMs2 hold EN s1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.06p ps=1.3u pd=0.7u       $ on top, so INB's edges couple into s1 and not into hold; narrow, as eight of its gates lifted EN above VDDH
XMs1 s1 inb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.1p ad=0.18p ps=1.2u pd=2.36u
XMs6 hold outb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u        $ holds hold low while N1 is high or the lane isolated, since after a collapse XMs1 has no VDDL
XMhl lift VSS VDDH VDDH sg13_lv_pmos w=0.15u l=8u as=0.05p ad=0.05p ps=1u pd=1u          $ limits the pull-up of hold, so that it loses to XMs1 at VDDL 0.5 V and ss_cold
XMs3 hold outb lift VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u      $ short: with 8 um of gate on outb, its channel charge threw hold to 2.1 V
XMlk lift N2 VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u        $ ties lift to VDDH while N1 is high, so charge from XMs3 cannot stay on it
XMs5 N1 hold pl VDDH sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=1u pd=1u
XMpl pl VSS VDDH VDDH sg13_lv_pmos w=0.15u l=8u as=0.05p ad=0.05p ps=1u pd=1u            $ limits the slow pull-up, off the speed path

* Buffer N1 to OUT through three VDDH stages
XMi1 N2 N1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u        $ skewed so N2 falls early on a slow falling edge
XMi2 N2 N1 VDDH VDDH sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMo1 outb N2 o1 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.14p ps=2.3u pd=1.16u
XMo2 o1 EN VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.14p ad=0.27p ps=1.16u pd=2.3u
XMo7 o1 enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u        $ holds o1 while EN is low, as XMnd holds foot; left floating, EN's fall took it to -0.16 V
XMo3 outb N2 VDDH VDDH sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.3u pd=2.3u
XMo4 outb EN VDDH VDDH sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.3u pd=2.3u
XMo5 OUT outb VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.3u pd=2.3u     $ drives a buf_1 and 20 fF of wire
XMo6 OUT outb VDDH VDDH sg13_lv_pmos w=1.6u l=0.13u as=0.54p ad=0.54p ps=3.9u pd=3.9u

.ends gl_lane
