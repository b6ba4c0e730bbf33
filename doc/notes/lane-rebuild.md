# Lane rebuild on coupled gates

The first cut put an input NAND and an inverter in VDDL before the boosted gate and gave no edge at ss_cold. The lane now couples IN through cap_cmim capacitors straight into the gate of the pull-down XMn1 (GA) and the gate of the pull-up XMp1 (GP), both on the latch node N1. This note keeps the versions that were simulated on the way, with what changed and what they gave, so that you can see why the kept lane looks as it does.

The figures here come from the delay and leak decks at one corner, run by hand or through `signoff sim`, on the schematic with an inv_4 driver from VDDL at 0.5 V and a 10 ns pulse train followed by 500 ns holds. Unless a line says otherwise, the wire estimates are the first ones (1 fF on each coupled node), the bias came from the detector's own reference, and the figures are nominal, without mismatch. Figures from the CI run of commit 892376e say so. The worst falling edge is always the first periodic one after a long low hold.

## Where the time of an edge goes

At ss_cold, VDDH 1.08 V, VDDL 0.5 V, nominal, from the delay deck run by hand. The upper rows are of the lane one step before its final footer order (footer above the pull-down), whose first periodic fall was 0.4 ns slower than the kept lane's 4.1 ns; the lower rows are of the kept lane. The upper rows have the first wire estimates (1 fF on each coupled node), the lower ones the wire loads extracted from the first drawing (4 fF on GA and GP, 7 fF on N1, 10 fF on IN). Times run from IN crossing half VDDL.

| Wiring | Edge | IN to 90% (or 10%) | Gate before and after the edge | N1 at half VDDH | OUT at half VDDH |
|---|---|---|---|---|---|
| 1 fF | rising, after a 500 ns low hold | 2.57 ns | GA 0.44 to 0.68 V | 1.89 ns | 2.63 ns |
| 1 fF | falling, first of the 10 ns pulses | 3.26 ns | GP 0.74 to 0.49 V | 3.88 ns | 4.55 ns |
| 1 fF | falling, after a 500 ns high hold | 3.56 ns | GP 0.64 to 0.40 V | 2.07 ns | 2.66 ns |
| extracted | rising, after a 500 ns low hold | 4.84 ns | GA 0.47 to 0.63 V | 3.83 ns | 4.90 ns |
| extracted | falling, first of the 10 ns pulses | 4.42 ns | GP 0.77 to 0.57 V | missed | missed |
| extracted | falling, after a 500 ns high hold | 6.80 ns | GP 0.62 to 0.44 V | 3.72 ns | 4.52 ns |
| compact | rising, first of the 10 ns pulses | 2.94 ns | GA 0.52 to 0.62 V | 2.22 ns | 3.03 ns |
| compact | falling, first of the 10 ns pulses | 4.30 ns | GP 0.69 to 0.59 V | 5.05 ns | 5.84 ns |
| compact | falling, after a 500 ns high hold | 4.78 ns | GP 0.57 to 0.49 V | 2.20 ns | 2.89 ns |
| compact | rising, after a 500 ns low hold | 3.45 ns | GA 0.52 to 0.62 V | 2.25 ns | 3.10 ns |

The rows marked compact are of the kept lane with its present wire estimates (2 fF on GA and GP, 3 fF on N1, 4 fF on IN, the targets of the lane's second drawing), from `signoff sim signoff/guelift.toml delay --corner ss_cold --samples 0 --at vddl=0.5 --schematic`. The gate columns give the gate at IN's half swing and 1 ns later.

With the first estimates the rising edge is fast, because GA rests one diode drop above IN and the pull-down acts while IN is still at a third of its swing. The falling edge waits for IN to come within about 0.15 V of ground, and the pull-up then slews N1 through its cascode. The output stages take 0.6 to 0.7 ns. With the extracted loads the inv_4 driver sees 15 fF and more, so IN itself takes nearly 5 ns from half swing to 90%, and the wiring on GA and GP takes a third of each boost. The input's own wiring is therefore the first thing to shorten when the lane is drawn again.

## Versions

| Version | Change | ss_cold rise / fall | ff_hot static, IN high / low | Outcome |
|---|---|---|---|---|
| A | GP floats between edges, PMOS follower from GP to IN, no source on GP, pull-up 3 um with a cascode at VSS | 1.8 / 2.4 ns; 12 samples 2.3 / 3.0 ns (3 samples stopped in the operating point) | 32 uA with the input high | GP has no DC path, so the operating point sets the static current, and GP reached 1.58 V at ff_hot, VDDL 1.2 V |
| B | A with a few nA source on GP | 2.7 / 3.5 ns | 622 / 72 nA at VDDL 0.5 V | The follower at a drain 0.7 V below GP rests GP 50 mV lower than its replica at ff_hot, so XMp1 carries 566 nA |
| C | B with GP reset to a replica line by a one-shot for a few ns after each rising edge | operating point stops at ss_cold; tt fall 4.2 to 4.4 ns | not run | The reset window closes while IN is still rising at ss_cold, so GP ends above its rest level |
| D | GP tied to its rest line through a long PMOS, no follower | falling edges missed at ss_cold | 104 / 34 nA at VDDL 1.2 V | The resistor pulls GP back during the falling edge |
| E | Pull-up 1.5 um, 16 fF coupling, bias divided by 16, replica 12 um wide | 1.8 / 5.1 ns | 85 / 152 nA at VDDL 0.5 V | Static met at 1.2 V only; GA's offset current set the low-input current |
| F | Pull-up 1 um with 19 fF coupling (ratio about 0.8), cascode at 0.2 VDDH, GA offset from five sources in series, GP source from two, follower 1 um by 0.5 um, replica 3 um | 2.4 / 4.9 ns at VDDH 1.08 V, 2.5 / 4.6 ns at 1.32 V | 41 / 49 nA at VDDL 0.5 V, 33 / 24 nA at 1.2 V | Falls too close to 5 ns with mismatch (5.39 ns, one sample of 24) |
| G | F with a 1.5 um pull-up and 26 fF, a 3 um cascode, an N2 inverter skewed to trip early, and the keeper and static pull-up limited by long devices whose gates sit on VSS, so that N1 carries no long gate | 2.4 / 3.9 ns at VDDH 1.08 V | 48 / 39 nA at VDDL 0.5 V, 40 / 22 nA at 1.2 V | Kept |
| H | G with the wire loads extracted from the first drawing (4 fF on GA and GP, 7 fF on N1, 10 fF on IN) | misses the 10 ns pulses; tt 3.4 / 5.9 ns worst of 12 samples, sf_cold 2.0 / 5.9 ns nominal | unchanged | Kept as the schematic of record; delay rows pending |

Rows A to G used 1 fF wire estimates. With those, G met the delay rows at ss_cold over 12 samples at both VDDH ends (4.999 ns worst fall, delay bench, schematic; the other corners were run with mismatch only for F, 4.64 ns worst at fs_hot), but the first drawing showed the estimates 4 to 10 times low, and row H is the same schematic with the extracted loads.

The kept lane trades the falling delay at ss_cold against the static current at ff_hot. Both come from how close GP rests to the PMOS threshold. The detector's reference current grows about four times from tt to ff_hot (96 nA to 242 nA, leak deck by hand, schematic), so a rest level that is close enough to the threshold at ss_cold for a 2.5 ns fall draws several hundred nA at ff_hot (versions A and B), and one that meets 50 nA at ff_hot leaves the ss_cold fall near 5 ns. A bias whose current falls with temperature, or a pull-up that is cut while N1 is held low, would move this trade. Neither has been tried yet.

## Stress of the coupled pull-up gate

With a coupling ratio of 0.8, GP rises about 0.7 V above its rest level when IN rises after a long low hold, which is 1.96 V at ff_hot, VDDH 1.32 V and VDDL 1.2 V (delay deck by hand, schematic with 1 fF wire estimates). The pull-up's drain therefore sits behind a cascode whose gate is the detector's tap at 10/49 of VDDH, so the pull-up never sees more than about 1.4 V between gate and drain. The follower and the source on GP have their gates at VX and PBL, so neither sees the peak.

The stress rows still fail. In the CI run of commit 892376e (schematic lanes, extracted detector) the peak was 2.16 V at ss_cold and VDDH 1.32 V, on the drain-bulk pair of a lane's xms2 about 6 ns after VDDL starts its 10 ns collapse, and the longest time above 1.32 V was 953 ns, on a device of the extracted detector. These rows stay on the pending list.

## Live scaling and wake

After a falling edge at VDDL 1.2 V, GP lies about 1 V under its rest level, and the nA source on GP would need microseconds to restore it. The lanes then stuck once VDDL had scaled down to 0.5 V. XMgd, a diode from the rest line VGP, now catches GP one threshold under its rest. With the 1 fF wire estimates the lanes then followed the 10 ns pulses after the sweep down at ff_hot (stress bench alone, schematic, follow_pct 0.0005%) but not at tt or ss_cold, and the wake bench alone gave 680 to 702 ns at ss_cold. With the extracted loads, the CI run of commit 892376e shows the lanes missing those pulses at every corner (follow_pct 100).

The misses at tt and ss_cold, and the slow wake, come from GA. While BOOST is low or VDDL is not valid, GA is held at its input, and once the offset is switched on, a few hundred pA must lift GA by a diode drop through about 5 fF, which takes microseconds at ss_cold. A start-up path that presets GA from a stronger copy of the offset would close both, and has not been built yet.

## Operating point at ss_cold

Several operating-point failures were found and mended on the way, each a node whose only DC path carried picoamperes at -20 C:
- GA with BOOST low, when only the offset diode touched it. XMga now shorts GA to IN while the offset is cut, and the offset source drives GA directly, so there is no node between a source and a switch.
- The node between the pull-down and the footer while both were off. XMnd holds that node low while the lane is isolated; with the footer above the pull-down instead, the falling edge at ss_cold lost 0.6 ns.
- The delay bench at ss_cold and VDDH 1.08 V stopped with "timestep too small" 44 ns into the run, and `.option trtol=1` in the deck cleared it, as it had in the stress bench.
- The isolation benches with VDDH up and VDDL at 0 V from the start. They now raise VDDH from 0 V in 40 ns.

## Lane bias

gl_bias sinks two equal currents from the detector's NBIAS through long NMOS pairs. One feeds the diode that sets PBL, the line of the lanes' offset sources. The other runs through a PMOS diode two lane pull-ups wide (VGP) and a second diode matched to the lanes' followers (VX). Every line is decoupled to VSS, so it starts low at power-up and its diode pulls it up at once. With 216 fF on VX and VGP the lines took 12 us to settle within 10 mV at ss_cold; with 54 fF they settle within the reference's own start-up, 4.8 us (startup bench alone at ss_cold, extracted detector with the schematic bias block).

## Falling edge at ss_cold: three attempts

With the compact wiring every corner but ss_cold meets 5 ns with margin on the nominal lane (delay deck by hand, schematic, VDDH at the corner's value): the worst edge is 3.4 ns at sf_cold, 2.7 ns at tt, 2.2 ns at ff_hot and 3.0 ns at fs_hot, all on the first falling edge of the 10 ns pulses. At ss_cold that edge takes 5.84 ns at VDDH 1.08 V and 5.25 ns at 1.32 V (the run named in the table above); the rising edge takes 3.1 ns.

Where its time goes, from the table above: the inv_4 takes 4.3 ns to bring IN from half swing to 10%, because it sees about 14 fF at VDDL 0.5 V; N1 reaches half VDDH 0.75 ns later; N2 and OUT add 0.8 ns. The same edge after a 500 ns high hold takes 2.9 ns, because GP starts 113 mV lower: after the rising edge 10 ns earlier GP is still above its rest level, since only the follower XMfp, in weak inversion, pulls it back. The first falling edge of a train is therefore set by the input's slew and by how far GP has recovered.

The three attempts below were each run with the delay deck by hand at ss_cold, VDDH 1.08 V, nominal, schematic. The figure is the first falling edge of the 10 ns pulses, the worst edge in every case.

| Attempt | What changed | Input capacitance | Worst fall | Rise | Outcome |
|---|---|---|---|---|---|
| 1. Cut the wiring | wire estimates from 4, 4, 7, 10 fF (GA, GP, N1, IN) to 2, 2, 3, 4 fF, and to 1.5, 1.5, 2.5, 3 fF | 24.4, 15.2, 13.3 fF | missed, 5.83, 5.08 ns | 4.7, 3.0, 2.7 ns | Kept at 2, 2, 3, 4 fF, the drawing's targets; even 1.5 fF wiring misses |
| 2. Scale the coupled devices down | XMn1 and XMda halved, XCa 8.6 fF, and XMp1, XMpc and the VGP replica halved with XCp 16 fF (S1); three-quarter sizes (S2); XMn1 halved with XMp1 at three quarters (S3) | 12.3, 13.8, 13.3 fF | 5.65, 5.62, 5.46 ns | 3.3, 3.1, 3.4 ns | Not kept: the input speeds up less than the latch slows, and at the other corners the rise slows by up to 0.7 ns (S3 at fs_hot, 2.5 ns) |
| 3. Restore GP faster | follower XMfp and its replica from 1 by 0.5 um to 2 by 0.25, 3 by 0.2 and 4 by 0.13 um | 15.2 fF | 5.68, 6.14, 6.70 ns | 2.9 to 3.1 ns | Not kept: a shorter follower restores GP faster but its DIBL leaves GP higher with IN high, so the gain turns into a loss |

Two further levers were weighed and not built. Resting GP closer to the threshold moves it by only 70 mV a decade of rest current at -20 C, and the rest current already sets 18 nA of the 48 nA lane static current at ff_hot. A reset switch from GP to VGP after each rising edge would have to open before the next falling edge begins, and the signals that come early enough (IN, GA) swing below GP's level, so they cannot drive it.

The falling delay at ss_cold stays on the pending list at its best figure. Every other corner must meet both rows with mismatch on the extracted lane.

### Later attempts

The lane has since gained the stiffer bias lines of doc/notes/bias-startup.md and the foot tie of doc/notes/isolated-vddh-current.md. Three more changes were run at ss_cold, VDDH 1.08 V, VDDL 0.5 V, with `signoff sim signoff/guelift.toml delay --corner ss_cold --at vddl=0.5 --at vdd=1.08` (12 samples):

| Attempt | What changed | Lane | Worst fall | Outcome |
|---|---|---|---|---|
| 4. Wider pull-up | XMp1 from 1.5 to 2 um | schematic | 5.27 ns, against 5.34 ns as built | Not kept: 70 ps for a third more rest current and a new drawing |
| 5. Wider follower | XMfp and its replica from 1 to 2 um wide | schematic | 5.54 ns | Not kept |
| 6. Follower drain off IN | XMfp's drain on VSS (stress: GP is 1.66 V above it at VDDL 1.2 V), then on VDDL | extracted, nominal | 8.03 ns, against 5.38 ns with the drain on IN | Not kept: on a falling edge the follower pulls GP down with IN, and on VDDL it stops once GP reaches VDDL |

The schematic lane carries no wiring, and the extracted one falls 1 to 3 ns later at ss_cold, so every figure that decides the row is the extracted one of the CI run.
