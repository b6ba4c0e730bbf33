# Output pulse at the isolation release

## What failed

When the isolation was released with VDDL steady at 0.5 V and every input low, an output of the bank pulsed to 62 to 101% of VDDH in 41 of 48 mismatch runs at tt and ss_cold, the corners run with that lane (Figures below). The nominal run at tt, VDDH 1.08 V, stayed low, with N1 dipping to 0.39 V (`signoff sim signoff/guelift_project.toml release --corner tt --samples 0` on commit a8c92e9, whose deck started from the operating point; lane and detector extracted). On a 10 us ramp the sequencer releases the lanes while VDDL is still rising, so the same release happens there; after a 100 ns ramp, or at the end of a sleep with VDDL on, the pulse reaches the always-on domain as a false high.

No bench saw it. iso_off, iso_ramp and wake run without mismatch, and the benches with mismatch (delay, detector) never release the isolation.

## Cause

While a lane was isolated, XMnd (gate enb) tied the pull-down's foot to N1, and XMcl held N1 high. At the release the footer XMnf (gate EN) turns on as EN rises, but enb falls an inverter delay later, after EN's edge has first lifted it above VDDH through XMe1's gate-drain capacitance. While EN rose and enb had not yet fallen, XMnd and XMnf were both on while XMcl turned off, and they pulled N1 to ground against the limited keeper alone. Where N1 fell below N2's trip, OUT (N2 AND EN) went high until the keeper and the static path brought N1 back. Mismatch decided whether the dip crossed the trip.

## Fix

XMnd now ties foot to VDDH rather than to N1. N1 has no path to ground at the release but the pull-downs that the input drives, whatever the order in which EN and enb switch. While isolated, foot still sits about a threshold under VDDH and XMn1 still has no voltage across it, so the isolated lane draws no more VDDH current than before. The crossing current of XMnd and XMnf at the release flows from VDDH to VSS through foot, not through N1.

The drawing keeps every device in place: XMnd's drain, which rose to N1's track, now reaches the VDDH line below the strip on a Metal3 stub, as the layout script routes a pin whose net lies beyond the next row. `signoff run signoff/gl_lane.toml` on that drawing gave SIGNOFF PASS (DRC, LVS, extraction) and 1372.5 um².

## Figures

The lane with the foot on N1 was run with `signoff sim signoff/guelift_project.toml release --corner CORNER` at tt and ss_cold on commit 0dd0da9, and the lane with the foot on VDDH with `signoff run signoff/guelift_project.toml` on commit b90873c, at every corner. Each run has 12 mismatch samples at each VDDH end, with the lane and the detector extracted from their drawings. Each output figure is the worst of the eight outputs, and N1 is the lowest of the eight lanes after the release.

| Corner, VDDH | Foot on N1: worst output | Foot on N1: lowest N1 | Foot on VDDH: worst output | Foot on VDDH: lowest N1 |
|---|---|---|---|---|
| tt, 1.08 V | 61.7 to 100.6% of VDDH, 12 of 12 samples over 10% | 0.18 V | 0.0039% | 1.077 V |
| tt, 1.32 V | 0.04 to 100.5%, 9 of 12 over 10% | 0.31 V | 0.0044% | 1.316 V |
| ss_cold, 1.08 V | 100.4 to 100.9%, 12 of 12 over 10% | 0.11 V | 0.0032% | 1.078 V |
| ss_cold, 1.32 V | 0.02 to 100.6%, 8 of 12 over 10% | 0.27 V | 0.0037% | 1.318 V |
| ff_hot, 1.08 V | not run | | 0.0056% | 1.070 V |
| ff_hot, 1.32 V | not run | | 0.0060% | 1.309 V |
| sf_cold, 1.08 / 1.32 V | not run | | 0.0039% / 0.0043% | 2.3 mV or less under VDDH |
| fs_hot, 1.08 / 1.32 V | not run | | 0.0043% / 0.0048% | 7.5 mV or less under VDDH |

The isolated VDDH current at tt is unchanged: the CI run of commit b90873c gave 173.2 nA a lane with the inputs high and 172.9 nA with them low (extracted), against 173.1 and 172.8 nA in the CI run of commit 00f8b4e.

## Stress

The change leaves stress_peak where it was. The CI run of commit b90873c (extracted lanes and detector) gave 1.473 to 1.491 V at VDDH 1.32 V over the five corners, 1.491 V at tt against 1.492 V in the CI run of commit 00f8b4e, on the same pair at every corner: XMe1's drain-source, as EN's rise lifts enb above VDDH. XMnd's gate is still on enb, so enb carries about the same load (6.18 fF of wiring against 6.05 fF, doc/notes/lane-layout.md). XMnd's own terminals stay inside the rails: its drain is VDDH, and while enb is lifted its gate stands about 0.17 V above its drain (1.491 V less VDDH's 1.32 V). The same run gave 1.274 V or less at VDDH 1.08 V, and stress_sustained of 30.6 to 68.0 ns at VDDH 1.32 V on the detector's bin follower (drain-source), which the lane does not touch.

## Guard

The bench release raises both supplies from 0 V, lets the detector and the bias lines settle for 10 us with ISO high, then releases ISO through two VDDH inverters with every input low from an inv_4. Its row release_low (signoff/guelift_project.toml) holds the largest output excursion from low to 10% of VDDH, with 12 mismatch samples at every corner and both VDDH ends. The row isolation_ramp_mismatch runs the iso_ramp bench's 10 us ramps with two mismatch samples at every corner, because those ramps release the lanes while VDDL is still rising.
