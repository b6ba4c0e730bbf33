# Stress above 1.32 V at the rails

The first stress runs (stress bench, tt, schematic) missed both stress rows.

| VDDH | peak_v | over_1v32_ns | Worst pair |
|---|---|---|---|
| 1.08 V | 1.421 V | 37.95 ns | kick NAND stack node of lane 4, while VDDL rose to 1.2 V in 100 ns under isolation |
| 1.32 V | 1.629 V | 947 ns | gate to drain of a cross-coupled latch PMOS at VDDL 1.2 V; the longest is a floating stack node of the kick-enable NOR |

Three causes were found.

- At VDDL 1.2 V the VDDL edges take about 100 ps, and they couple through the limiter gates into the latch nodes. XB rose to 1.43 V while X fell below 0 V for a fraction of a nanosecond.
- At VDDH 1.32 V every device that spans both rails sits at exactly 1.32 V, so a stack node lifted a few millivolts above VDDH by its gate's edge, with nothing to discharge it, stays above 1.321 V for microseconds.
- An earlier version of the bench raised VDDL to 1.2 V in 100 ns with the lanes live. That is faster than the 1 V/us at which the architecture lets VDDL move while the lanes are live, and gave 1.69 V on a boosted gate. The lanes also need steady inputs while VDDL falls through the BOOST trip (README, Input drive). The bench now holds ISO high through that rise, as the sequencer does.

The first two are open. A fix needs the rail-spanning stack nodes driven from the side that stays on, and either slower VDDL edges into the limiters or more capacitance on the latch nodes.

In the CI run of 2026-12-20 the stress rows gave 1.638 V at worst (sf_cold, VDDH 1.32 V) and 947 ns above 1.321 V (tt, VDDH 1.32 V). At VDDH 1.08 V the hot corners stayed under 1.36 V and 0.06 ns.
