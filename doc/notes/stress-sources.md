# Stress sources at the rails

This note follows each pair that failed the stress rows in the CI run of commit 892376e to the node that left its rail, gives the cause and the fix, and lists what still fails. Use it before you change the static path, the output stage or the enable decode of the lane, the EN gate of the bank, or the comparators of the detector.

Every stress figure here comes from the stress bench alone, run as `signoff sim signoff/guelift.toml stress --corner CORNER --at vdd=VDDH -j 1`, with the lanes and the bank as schematics and the detector extracted from its drawing. The pairs were read from the run folder's waves.raw with a script that lists every pair above 1.321 V, not only the worst one.

## Results

| Corner, VDDH | Circuits | stress_peak (max 1.45 V) | stress_sustained (max 1 ns) | Longest pair |
|---|---|---|---|---|
| tt, 1.32 V | as in 892376e | 2.134 V, xms2 drain-bulk of a lane | 742 ns | xmo1 drain-source of a lane, from 886 ns |
| ss_cold, 1.32 V | as in 892376e | 2.161 V, xms2 drain-bulk of a lane | 953 ns | x21 (xms3) of the detector, from 2767 ns |
| tt, 1.32 V | as mended here | 1.399 V, met | 130 ns | xmn1 gate-drain and xmsa of a lane (GA), from 2870 ns |
| ss_cold, 1.32 V | as mended here | 1.419 V, met (a load buffer of the bench) | 181 ns | xmsa of a lane (GA), from 1886 ns |
| tt, 1.08 V | as mended here | 1.234 V, met | 0 ns, met | |
| ss_cold, 1.08 V | as mended here | 1.255 V, met | 0 ns, met | |

The follow_pct figure of the bench stays at 100% at VDDH 1.32 V and at ss_cold, VDDH 1.08 V: the lanes do not follow the 10 ns pulses at VDDL 0.5 V. That is the lane's speed, which this note does not treat.

## The failing pairs

| Row, corner | Pair | Node and time | Cause | Fix |
|---|---|---|---|---|
| stress_peak, all | xms2 drain-bulk, each lane | hold rose to 2.16 V, 6 ns into the 10 ns collapse, when outb rose | XMs3, 0.15 by 8 um with its gate on outb, switched off and left half of its channel charge (about 7 fC) on hold, which nothing drove: XMs1's gate inb is a VDDL node, and VDDL had gone | XMs3 is a short switch from a limiter XMhl whose long gate sits on VSS, as XMs5 and XMpl are; XMlk ties their middle node lift to VDDH while N1 is high; XMs6 holds hold low while outb is high |
| stress_sustained, ss_cold | x21 drain-source, the detector's xms3 (kick to VDDH) | kick 1 to 16 mV below VSS from 2767 ns to the end, and after each collapse | kick was held at VSS by xms2 alone, which carries the reference's few tens of nA, and the drawing ran kick for about 100 um beside bsrc, which follows VDDL (11 fF, extracted) | the kick track lies among quiet nets; xms2 rests kick on tap02 (2/49 of VDDH), four units wide; xms5 opens xms1's path only while VALID is low, so that the rest does not raise the bias at ff_hot |
| stress_sustained, tt | xmo1 drain-source, each lane | o1 at -0.16 V from 886 ns, when EN fell 125 ns after the collapse, until 1628 ns | o1 floats while EN and N2 are both low, and XMo2's turn-off left it below VSS | XMo7 holds o1 at VSS while EN is low, as XMnd holds foot |

## Failures found beneath them

Each fix above uncovered the next pair. These were mended too.

| Pair | Cause | Fix |
|---|---|---|
| xme3 drain-source, each lane, 1.47 V for 127 ns | e3, between the BOOST and VALID devices of the offn NAND, floated below VSS after VALID fell with BOOST low | XMe7 holds e3 at VDDH while VALID is low |
| xp2 of the bank's nor2b_1, 1.45 V for 130 ns at power-up | the cell's PMOS stack node rode above VDDH with the VDDH ramp while ISO was high and VALID low | the EN gate is now a NAND of transistors whose stack node XMg5 holds while VALID is low, then an inv_2 |
| EN 1 to 2 mV above VDDH for 2 ns when eight lanes switched at VDDL 1.2 V | the hold and s1 nodes of eight lanes rose through XMs2's 1 um gates on EN | XMs2 is 0.3 um; it sits in series with XMs1, whose gate is the weaker one |
| hold 1.3 mV below VSS for 1.4 ns while N1 fell at VDDL 0.8 V | N1's fall pulled hold down through XMs5's channel | XMs6 is 0.3 um |
| xmvb2 and xmvn3 of the detector, 1.51 V peak, 85 ns | a 10 ns fall of VDDL pulled vout1 0.19 V below VSS through the VALID pair's gates | cascodes xmvq1 and xmvq2 on tap06, each in a well of its own on its source; the same for the BOOST pair (xmbq1, xmbq2) |
| xmvn3 and the validb inverter, vcmp 1 to 3 mV above VDDH for up to 180 ns | vcmp is held at VDDH by a current source only, and bcmp's slow edges reached it through the next track | the tracks of vcmp and bcmp are apart; xmvs3 and xmbs3 shield vcmp and bcmp from the first stage |

Three attempts were dropped. A mirror lifted about 100 mV on a resistor foot kept vout1 above VSS but shifted VALID's rise to 1.1 V at ff_hot once xmvn3 stood on VSS, and slowed VALID's fall after a collapse by 100 ns when xmvn3 stood on the foot. Cascode wells on VDDH left too little headroom at VDDL 0 V. A short xms1 with kick on tap02 did not start the reference at ss_cold.

## Still failing

| Pair | Longest | Cause | Where it can be mended |
|---|---|---|---|
| xmsa drain-source and xmn1 gate-drain (GA), each lane | 130 ns at tt, 181 ns at ss_cold | when offn falls (VALID or BOOST rising with IN low), XMga's channel charge leaves GA 5 to 6 mV below IN, and only the offset source of a few hundred pA lifts it | XMga, XMsa and XMda are outside this work; the GA preset that doc/notes/lane-rebuild.md proposes for the wake would also end this |
| xmfp drain-bulk (IN), each lane, ss_cold | 154 ns from 3230 ns | as VDDL falls at 1 V/us below 0.4 V, the bench's inv_4 driver pulls IN below VSS with its own gate and junction capacitance (about 4 nA), against an NMOS whose gate is the falling VDDL; it ends when VALID falls and XMga ties GA to IN | the lane adds no current to IN; a faster VALID fall would shorten it |
| N1, pl and kl 35 mV above VDDH, each lane | 1.9 ns at tt, 2.1 ns at ss_cold | at the first 10 ns pulse at VDDL 0.5 V the lane does not switch, and the limited keeper restores N1 slowly after the input edge lifts it | the lane's speed |
| bin below VSS, detector | 50 ns at the end of the VDDH ramp | bin is held at VSS only by the followers' sinks while VDDL is 0 V | the detector |
| bout1 below VSS, detector | 15 ns at tt, 17 ns at ss_cold, after the collapse | the BOOST mirror's own diode node collapses with bsrc and drags bout1 through xmbn2 | the detector |
| vcmp above VDDH, detector, ss_cold | 13 ns at 2288 ns | the lanes' edges at VDDL 1.2 V reach vcmp through VALID and validb, and only a current source holds vcmp at VDDH | the detector |
| validb, VALID, boost_int, boostn and BOOST, 1 to 10 mV above VDDH | 3 to 8 ns | the comparators' outputs move in tens of ns, and each following inverter's Miller current lifts its output while its PMOS turns off | a Schmitt stage after vcmp and bcmp |

## Other findings

- VALID falls 148 ns (tt) and 211 ns (ss_cold) after VDDL reaches 0 V in the collapse, and at 0.29 V (tt) and 0.24 V (ss_cold) on the 1 V/us sweep down, against a threshold of 0.43 V. The brown-out target of the architecture is 100 ns. In 892376e these were 125 and 207 ns, and 0.27 and 0.18 V.
- BOOST rises 206 ns (tt) and 385 ns (ss_cold) after VDDL passes its trip on the 1 V/us sweep down; 346 ns at ss_cold in 892376e. These runs came before gl_bank's BOOST delay stage; README, Input drive, gives the figure for the design as it is.
- The bench's measure counts the bulk pairs (gate-bulk, drain-bulk, source-bulk), while the row's text names gate-source, gate-drain and drain-source only. The first peak failure was a drain-bulk pair, but hold was then 0.8 V above VDDH, so it was mended all the same.

## Side effects

| Check | Command | Before | After |
|---|---|---|---|
| VALID and BOOST thresholds, ss_cold, nominal | `signoff sim signoff/guelift.toml detector --corner ss_cold --samples 0 -j 2` | rise 0.375, fall 0.335, BOOST 0.683 and 0.658 V | rise 0.377, fall 0.328, BOOST 0.685 and 0.658 V |
| the same at ff_hot | `signoff sim signoff/guelift.toml detector --corner ff_hot --samples 0 -j 2` | rise 0.461, fall 0.424, BOOST 0.843 and 0.824 V | rise 0.461, fall 0.426, BOOST 0.844 and 0.822 V |
| valid_rise and valid_fall, sf_cold, 16 samples | `signoff sim signoff/guelift.toml detector --corner sf_cold -j 2` | 0.321 V fall (CI) | 0.469 V rise, 0.322 V fall, both met |
| lane static current, ff_hot, VDDL 0.5 V | `signoff sim signoff/guelift.toml leak_lane --corner ff_hot --samples 0 -j 2` | 47.9 and 39.5 nA (CI) | 46.6 and 37.9 nA |
| detector start-up | `signoff sim signoff/guelift.toml startup --corner ss_cold --samples 0 -j 2` | 4.77 us | 4.81 us |
| pattern | `signoff sim signoff/guelift.toml pattern --corner tt --samples 0 -j 2` | 0.0014% (VDDH 1.08 V, VDDL 1.2 V only) | 0.0012% worst of six points, met |
| drawn detector | `signoff run signoff/gl_detector.toml -j 2` | PASS, 21,469 um2 | PASS, 23,859 um2, valid_rise 0.469 V worst |

The detector's bias current at ff_hot is 12% lower than before, because xms1 no longer leaks into PBIAS while VALID is high. The planted fault of the start-up device wired to NBIAS now patches the new xms1 line, and the startup bench still catches it (20 us at tt).

## With the drawn lane

The lane has since gained the GA preset and its offset switches (doc/notes/lane-offset-preset.md), the bias block its start-up window (doc/notes/bias-startup.md), and the macro's benches simulate the extracted lane. `signoff sim signoff/guelift.toml stress -j 4` on that design gave, at VDDH 1.32 V, 1.47 to 1.53 V of peak and 31 to 65 ns above 1.32 V at the five corners, and at VDDH 1.08 V at most 1.27 V and 0 ns. The worst pairs were:

| Pair | When | Cause as far as traced |
|---|---|---|
| gate-source of a lane's XMo7 (o1 to enb), 1.47 to 1.49 V | the isolation release after VDDL rose to 1.2 V in 100 ns | o1 dips below VSS as EN rises; not traced further |
| source-bulk of the bias block's XMv1, 1.49 to 1.53 V (ss_cold, sf_cold) | the VDDH ramp from 0 V in 200 ns | PBL is carried above VDDH by the lanes' gate capacitance while VDDH rises; the row's text names only the gate and drain-source pairs, which the measure extends to the bulk |
| drain-source of the detector's x23, 31 to 65 ns | the end of the VDDH ramp | not traced |

The GA pairs of the table above (XMsa and XMn1 gate-drain) no longer appear: the transmission gate now holds GA at IN while the offset is cut, and the preset lifts it when the offset comes on. The lanes follow the 10 ns pulses after the sweep down at tt, ff_hot and fs_hot, and miss them at ss_cold and at sf_cold with VDDH 1.08 V, where the GA preset has under 200 ns between the BOOST trip and 0.5 V.

In the CI run of commit 800f333 every stress run's worst and longest pair was instead the drain-source of the bias block's start-up timer sink (xmu1, then 80 um long): the timer node, tied to VDDH by its capacitor, rode above VDDH for up to 289 ns after the 200 ns VDDH ramp (1.62 to 1.74 V at VDDH 1.32 V). It came with the start-up window, the sink is 20 um again, and the pair has not been run since.

## After the start-up window went

The bias block no longer has a start-up timer (doc/notes/bias-startup.md), so the xmu1 pair is gone. `signoff sim signoff/guelift.toml stress --corner tt,ss_cold --at vdd=1.32 --schematic` (schematic lanes and bank, extracted detector) then gave:

| Corner, VDDH 1.32 V | stress_peak | Worst pair | stress_sustained | Longest pairs |
|---|---|---|---|---|
| tt | 1.444 V, met | a lane's XMgb source-bulk, as the eight inputs switch at VDDL 1.2 V | 4.3 ns | the BOOST delay stage's boost_slow, a few mV above VDDH after BOOST rises; each lane's offn, up to 0.1 V above VDDH as the eight inputs switch |
| ss_cold | 1.475 V | a lane's XMn1 drain-source in the pulses after the sweep down | 105 ns | the detector's bin below VSS at the end of the run, as listed above |

The BOOST delay stage's first form put its long device's channel under boost_slow, and its charge lifted boost_slow to 1.397 V; the switch now sits above the long device, which leaves a 19 mV dip of boost_sink below VSS for 8 ns. Each lane's offn is held high by two PMOS devices 0.5 um long, and XMga's gate takes the inputs' edges into it; neither has been mended.
