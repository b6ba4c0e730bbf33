# Eight lanes switching together

## What failed

The delay bench times one lane with two neighbours on the bias lines, so no bench timed an edge while all eight lanes switched. The bench bank_delay powers the bank up, releases the isolation after 10 us, holds every input low for 1 us and then sends the same four 10 ns pulses into all eight lanes, each driven by an inv_4 in VDDL. Its rows bank_delay_rise, bank_delay_fall and bank_delay_levels (signoff/guelift_project.toml) take 12 mismatch samples at every corner and both VDDH ends.

Before the mend, `signoff sim signoff/guelift_project.toml bank_delay --corner CORNER --at vdd=1.08 --samples 6` on commit 96d2445 (lanes and detector extracted) gave:

| Corner, VDDH 1.08 V | Worst falling delay | Worst rising delay | Worst output level | VX move | PBL move | VGP move |
|---|---|---|---|---|---|---|
| fs_hot | 4.61 to 5.64 ns | 2.05 to 2.18 ns | 0.0003% | 62 mV | 28 to 30 mV | 8 mV |
| ss_cold | 5.86 to 25.56 ns; three samples lost a pulse | 3.75 to 23.48 ns | 100% in three samples | 49 to 52 mV | 1 mV | 5 mV |

## Where the time of an edge goes

The slow edge is always the first falling edge after the low hold. The table follows lane 7 of sample 5 at fs_hot, VDDH 1.08 V, the worst edge of the runs above. Times run from IN crossing VDDL/2.

| Falling edge | GP before the rise | GP before the fall | GP after the fall | VX before the fall | IN at 10% | N2 at VDDH/2 | N1 at VDDH/2 | OUT at VDDH/2 |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.944 V | 1.078 V | 0.672 V | 0.725 V | 0.18 ns | 5.22 ns | 5.39 ns | 5.65 ns |
| 2 | 0.658 V | 1.041 V | 0.626 V | 0.718 V | 0.19 ns | 2.78 ns | 2.90 ns | 3.18 ns |
| 3 | 0.615 V | 1.023 V | 0.606 V | 0.714 V | 0.19 ns | 2.10 ns | 2.12 ns | 2.46 ns |
| 4 | 0.594 V | 1.012 V | 0.594 V | 0.711 V | 0.19 ns | 1.81 ns | 1.77 ns | 2.14 ns |

The input is done in 0.2 ns and the buffer takes 0.4 ns; the rest is the latch node. N1 rises on XMp1 alone, and XMp1's drive is set by how far the falling edge takes GP. The rising edge 10 ns earlier lifted GP from its rest at 0.944 V to 1.23 V, and the follower XMfp, in weak inversion, had brought it back only to 1.078 V, so the falling edge left GP at 0.672 V, 0.41 V under VDDH. Later edges start lower, because GP has not returned to its rest after the falling edge before it.

The follower's gate is VX. As GP rises, each follower's channel takes its charge from VX, so eight rising edges lift VX by 62 mV (12 mV with one lane pulsed), and GP returns to a level 62 mV higher, more slowly.

At ss_cold the input is the slow part: the inv_4 takes 4.4 ns to bring IN from half swing to 10%, the cause of delay_fall's listed miss (doc/notes/lane-rebuild.md). The 50 mV on VX there cost the rest, up to a lost pulse.

## Which line

Each run below restarted sample 5 at fs_hot, VDDH 1.08 V, from the operating point with the supplies up, with an ideal 5 pF from one line to VDDH in a copy of the run's deck (lanes and detector extracted, as in the run). These were explorations and no such capacitor is in the design.

| Extra capacitance | Worst falling delay | VX move | PBL move | VGP move |
|---|---|---|---|---|
| none | 5.64 ns | 62.4 mV | 29.9 mV | 8.1 mV |
| 5 pF on VX | 3.56 ns | 1.1 mV | 27.9 mV | 5.5 mV |
| 5 pF on PBL | 5.87 ns | 60.6 mV | 4.5 mV | 7.9 mV |
| 5 pF on VGP | 5.67 ns | 62.2 mV | 29.9 mV | 0.1 mV |
| 5 pF on each | 3.77 ns | 1.1 mV | 4.2 mV | 0.1 mV |
| 0.25 pF on VX | 4.00 ns | 16.7 mV | | |
| 0.5 pF on VX | 3.78 ns | 9.7 mV | | |
| 1 pF on VX | 3.66 ns | 5.2 mV | | |

VX alone decides the edge. PBL's move slightly speeds the falling edge (a higher PBL weakens GP's source, which pulls GP up), and VGP's catch diode is off at VDDL 0.5 V.

At ss_cold, samples 1 and 6 (both lost a pulse) gave 5.95 and 6.21 ns with 0.5 pF on VX, and 5.91 and 6.13 ns with 1 pF, every pulse passed. Those runs started from 0 V with VX set to 0.41 V at the start, because the bank's operating point fails at ss_cold.

## Attempts

| Attempt | What changed | Start-up, ss_cold (VDDL 0 / 1.2 V) | Bank at ss_cold, VDDH 1.08 V, 12 samples | Outcome |
|---|---|---|---|---|
| 1 | VX's capacitor 1 pF (26 by 26 um) to VSS | 11.86 / 11.89 us | not run | Not kept: misses detector_startup's 10 us |
| 2 | VX's capacitor 0.5 pF (18 by 18 um) to VSS | 6.55 / 6.67 us | 5.22 to 6.04 ns; samples 7 and 11 lose a pulse | Kept |
| 3 | 1 pF to VSS, with VX and VGP carrying ten units rather than five so that the line settles as fast | 6.65 / 6.71 us | 5.15 to 5.89 ns; samples 7 and 11 lose a pulse | Not kept: no sample gained, for twice the units' current |

The capacitor on VX goes to VSS, not to VDDH as before. From VDDH it would start the line at VDDH, and the five units of VX's sink would take tens of us to pull 0.5 pF down by the 0.4 to 0.7 V to its level. From VSS the line starts low and its diode, strongly on, charges it at once, so only the last tens of mV settle on the units. PBL and VGP keep their capacitors to VDDH.

The start-up figures are from `signoff sim signoff/guelift.toml startup --corner ss_cold` in copies of the project with each change, and the bank figures from `signoff sim signoff/guelift_project.toml bank_delay --corner ss_cold --at vdd=1.08` (12 samples, lanes and detector extracted). Attempt 2's bank run is that of the bench as committed, whose inputs rise with VDDL at power-up; attempt 3's run used the bench's first form, and its sample 5 stopped in the power-up with a timestep too small, as sample 11 of attempt 2 had before the inputs followed VDDL.

Start-up with attempt 2, `signoff sim signoff/guelift.toml startup` (extracted detector and lane, bias as a schematic), VDDL 0 / 1.2 V:

| tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|
| 4.63 / 4.75 us | 6.55 / 6.67 us | 2.07 / 2.75 us | 6.53 / 6.55 us | 2.61 / 3.17 us |

Attempt 2 over every corner, `signoff sim signoff/guelift_project.toml bank_delay` with 12 samples at each VDDH end, before CI and with the bench's first form (the ss_cold row at VDDH 1.08 V is from the committed form above). The CI run of commit 8e487a7 gave the same worst figures to 0.01 ns at every corner and end, but for ss_cold at VDDH 1.32 V, where it gave 4.71 ns rising, 5.58 ns falling and 0.015%:

| Corner, VDDH | Worst rising delay | Worst falling delay | Worst output level | VX move |
|---|---|---|---|---|
| tt, 1.08 / 1.32 V | 2.59 / 2.72 ns | 2.91 / 2.49 ns | 0.00003% | 12 mV |
| ss_cold, 1.08 V | 4.65 ns, 23.3 ns where a pulse is lost | 6.04 ns, 25.5 ns where a pulse is lost | 100% in samples 7 and 11 | 8 mV |
| ss_cold, 1.32 V | 4.72 ns | 5.59 ns | 0.0034% | 8 mV |
| ff_hot, 1.08 / 1.32 V | 1.72 / 1.83 ns | 3.06 / 2.56 ns | 0.0008% | 12 mV |
| sf_cold, 1.08 / 1.32 V | 2.16 / 2.22 ns | 3.78 / 3.47 ns | 0.00003% | 12 mV |
| fs_hot, 1.08 / 1.32 V | 2.41 / 2.54 ns | 4.31 / 3.64 ns | 0.0003% | 12 mV |

The other rows that the change could move, run on attempt 2 with `signoff sim` at one corner each before CI (lanes and detector extracted):

| Row | Run | Before (CI run of commit b90873c) | Attempt 2 |
|---|---|---|---|
| delay_fall | ss_cold, VDDH 1.08 V, 12 samples | 5.74 ns | 5.45 ns |
| delay_rise | ss_cold, VDDH 1.08 V, 12 samples | 4.15 ns | 4.15 ns |
| isolation_ramp | ss_cold, 10 us ramp to 0.5 V | 100.67% | 100.69% |
| wake_time | ss_cold, 100 ns ramps to 0.6 / 1.2 V | 518.5 / 540.0 ns | 518.5 / 540.0 ns |
| stress_peak | tt, VDDH 1.32 V | 1.491 V | 1.491 V |
| stress_sustained | tt, VDDH 1.32 V | 60.2 ns | 59.5 ns |

## The lost pulse at ss_cold

With attempt 2, lane 5 of sample 7 at ss_cold, VDDH 1.08 V, still loses the first pulse after the hold. Its input takes 9 ns to fall from VDDL to 0.1 V, and N1 starts to rise only as GP, 0.14 V above its rest when the edge begins, falls far enough to turn XMp1 on; N1 reaches 0.55 V as the next rising edge arrives and is pulled back down.

Runs of that sample with copies of its deck, lanes and detector extracted, lane 5's first falling delay:

| Case | Project tolerance | trtol=1 | trtol=1, reltol 1e-5 |
|---|---|---|---|
| Eight lanes pulsed, as built | lost | | |
| Lane 5 alone pulsed, the others low | 5.88 ns | 6.86 ns | lost |
| Eight lanes, VX held by an ideal source at its rest level | 7.19 ns | lost | |
| Eight lanes, VX, VGP, PBL and VCASP held | 6.95 ns | lost | |
| Eight lanes, those four and EN, PRE and BOOST held | | lost | lost |

At the tightest tolerance the lane loses the pulse alone as well as with its neighbours, so the loss is the lane's own first falling edge at ss_cold, not the bias lines: the input's slew and GP's late return, the cause of delay_fall's listed miss at ss_cold (doc/notes/lane-rebuild.md, six recorded attempts). At the project's tolerance the case sits within a nanosecond of losing the pulse, which is why a run of the lane alone passed it. The delay bench's 12 samples at ss_cold did not draw such a lane; the bank draws 96 lanes at each corner and end. Sample 11, the other with a lost pulse, was not rerun.

The bench keeps the project's tolerance: trtol=1 read the falling delays 0.05 to 0.07 ns longer at fs_hot, VDDH 1.08 V (6 samples), for twice the run time.

## Power-up with VX on VSS

In the CI run of commit 8e487a7, two release runs at ss_cold, VDDH 1.08 V (samples 2 and 10) stopped with a timestep too small 138 ns into the power-up, at a load buffer's internal node, and gave no figure; the other 118 gave 0.0060% or less. Those benches raise VDDL from 50 to 150 ns, 10 ns after VDDH is up and microseconds before the reference has started. In sample 2, IN0 sat at 0.40 V from 124 ns, about VDDL, while its inv_4 held its input at VDDL and should have held IN low. The likely cause, not yet shown because VX is not saved in those runs: with its capacitor to VSS, VX starts at 0 V and rises only as its diode charges 0.5 pF, so the followers are on and pass current from GP into IN, as the GA preset does in isolation_ramp (doc/notes/isolation-ramp.md); with the capacitor to VDDH, VX started high and the followers were off. The stop itself was not traced further. The bank_delay bench's sample 11 at the same corner stopped the same way before its inputs followed VDDL, so that change did not remove the cause. release_low stays on the pending list until the power-up is mended and rerun.
The cause was found on a rerun of the same runs (`signoff sim signoff/guelift_project.toml release --corner ss_cold --at vdd=1.08 --samples 11`, extracted lanes and detector, on commit cc5172b), with every node saved in sample 2 by hand. VX was not the cause: IN0 sat at 0.36 V from 40 ns, while VDDL was still 0 V, because its inv_4 has no supply then, and GP's rest source in each lane (XMsp, from PBL) passes its nA through the follower into IN; that is so in every run and with either connection of VX's capacitor, and no output moved. Both runs stopped as the delayed BOOST snapped high in gl_bank (BOOST at the lanes went from 0.27 to 0.44 V in the last 14 ns), with VDDL at 0.44 V and VALID already high; no node was moving fast at the last time point, and the node named in the message, a load buffer's internal node, sat at VDDH. The same runs with a tighter truncation error passed: trtol=5 (samples 2 and 10), trtol=3 and trtol=1 (sample 2), and so did chgtol=1e-15 and rshunt=1e12 on sample 2. trtol=5 took sample 1 from 19.6 to 21.4 s by hand, where trtol=3 took it to 25.8 s. With trtol=5 all 11 runs at ss_cold, VDDH 1.08 V, gave 0.0033% or less. The release bench was then taken out: the bank_delay bench powers up and releases the bank in the same way, at the default truncation error, and release_low now reads its outputs there. In the CI runs of commits 875fc35 and d821453 all 120 of those runs gave a figure, 0.0060% at worst, samples 2 and 10 at ss_cold, VDDH 1.08 V, among them.

