# Bias lines under eight lanes

The startup bench used to load the bias block alone. With that load the lines PBL, VX and VGP settled within 10 mV in 4.67 us at ss_cold. In the bank, the gates of the lanes' offset sources, followers and preset devices hang on the same lines, several times the lines' own decoupling, and a few nA from the reference's mirrors took much longer to settle them. In the stress bench at ss_cold and VDDH 1.32 V (VDDH up in 200 ns) PBL was still 55 mV above its settled level 3 us later, so the offset sources gave about a sixth of their current and the GA preset lifted GA at a fifth of its rate.

The startup bench now carries eight isolated lanes on the lines. The figures below are from `signoff sim signoff/guelift.toml startup --schematic` (VDDH ramped from 0 V in 10 us, settle time counted from VDDH at 90%).

| Version | ss_cold | sf_cold | tt | Outcome |
|---|---|---|---|---|
| Bias block alone on the lines | 4.67 us | | | The bench's load was too light |
| Eight lanes, no start-up path | 14.33 us | | | Misses the 10 us of detector_startup |
| Start-up window with ten and four times wider copies of each line's sink and diode | 9.59 us | | | The wide copies do not match the narrow units, so the lines sat 12 to 36 mV off their levels during the window |
| The same, with a longer window | 10.24 us | 10.24 us | 6.18 us | The jump at the window's end restarts the settling |
| Copies made of ten (PBL) and four (VGP, VX) units of the line's own devices | 8.96 us | 8.62 us | 7.95 us | The slow end of the window disturbed NBIAS by 5 mV for about a microsecond |
| The window snapped shut and ended earlier (kept) | 4.81 us | 3.14 us | 6.15 us | Met at every corner: 2.29 us at ff_hot, 4.65 us at fs_hot |

The window is timed by a capacitor that starts at VDDH and is discharged by a copy of the reference once the reference has started, so it covers the reference's own start and about 10 us after it at ss_cold. While it is open the lines carry up to eleven times their current, which costs nothing once it closes. The benches that power the bank up from VDDH at 0 V and then use the lanes (stress) wait 8 us before they raise VDDL.

## The window at ff_hot

With the extracted detector of the stress work and the drawn lane, the kept window closed at about 4 us at ff_hot, before the startup bench's 10 us VDDH ramp ended, and PBL then settled on nA: 12.5 us at ff_hot, VDDL 0 V (`signoff sim signoff/guelift.toml duty startup leak_lane leak_macro -j 4`, extracted lane and detector). A timer sink four times as long (80 um) gave 1.9 to 9.7 us at ff_hot, ss_cold and fs_hot in a run of the startup bench alone, but left the timer node so weakly driven that the duty bench at ss_cold stopped in its operating point, and the CI run of commit 800f333 gave 10.02 us at ss_cold with it. The sink is back at 20 um, and detector_startup stands on the pending list. A window that ends on VDDH itself rather than on a timer is the likely mend.
