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

## Lines of eleven and five units, no window

Two faults of the window led to this change. The timer node, coupled to VDDH by its capacitor, rode above VDDH after a fast VDDH ramp (the stress pair xmu1 above), and at ff_hot the snap device's leakage closed the window before the reference had started. The startup bench also compared each line with its own level at the end of the run, so a line still drifting by 0.6 mV a microsecond read as settled: at ff_hot PBL was 90 mV from its operating point at the end of a run that read 9.1 us. The bench now takes the levels from an operating point at the final supplies.

Every figure below is from `signoff sim signoff/guelift.toml startup --corner ...` (extracted lane of commit e42a076, extracted detector, bias block as a schematic), VDDL 0 V unless two figures are given (VDDL 0 / 1.2 V). The first three rows were measured against the end of the run, the others against the operating point.

| Attempt | ff_hot | ss_cold | tt | sf_cold | fs_hot | Outcome |
|---|---|---|---|---|---|---|
| Line capacitors to VDDH, window as before | 15.6 / 14.8 | 11.0 / 12.2 | 8.4 / 7.1 | | | The window closed at 4 us at ff_hot, before the reference started |
| Snap device 1 um long and a skewed first inverter | 14.5 | 4.3 | 3.9 | | | The window never opened at ff_hot: the timer node fell with the first inverter's output at low VDDH |
| Timer node on VSS, charged by two PBL units once PBL comes down; copies switched by their gates | 12.3 | 6.3 | 3.5 | 5.0 | 12.1 | Sink copies with their gates on VSS still pass a twentieth of their current at ff_hot, where NBIAS is 0.12 V |
| The same with sink copies switched at their drains, 40 units | 12.1 | 6.7 | 8.0 | 7.6 | 11.9 | Opening forty sink copies kicked NBIAS by 12 mV at tt |
| The same with 10 units | 13.0 / 2.1 | 10.2 / 11.1 | 5.2 / 6.1 | 9.1 / 9.9 | 9.0 / 2.5 | At ff_hot the window still ended 2 us after the reference started, with PBL 100 mV above its level |
| No window: each line carries 11 (PBL) or 5 (VX, VGP) units and its diodes are as wide (kept) | 1.07 / 1.57 | 3.03 / 3.97 | 2.09 / 2.09 | 2.71 / 2.81 | 1.29 / 1.62 | Met at every corner |

The timer's trouble is that the reference unit varies by five times between ss_cold (2.4 nA) and ff_hot (11.6 nA), so no timer run from it both outlasts the lines' settling at ff_hot and ends early enough at ss_cold. Carrying the units all the time removes the timer, its switches and their kicks. The cost is the units' current: the macro draws 1.41 uA at tt with VDDL at 0.5 V (`signoff sim signoff/guelift.toml leak_macro --corner tt`), against 1.36 uA before and 2 uA allowed; the lanes' own static current is unchanged (41.6 and 42.4 nA at ff_hot), because the lines sit at the levels of one unit.

The line capacitors now go to VDDH: the lines sit a gate-source voltage below VDDH, and a VDDH ramp moves them with it.
