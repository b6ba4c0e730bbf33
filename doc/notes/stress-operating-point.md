# Stress bench operating point at ss_cold

In the CI run of 2026-12-20 both stress runs at ss_cold stopped in the operating point (gmin and source stepping failed, then "timestep too small").

The toggle source of lane 1 started at 1.2 V, the top of its pulse, and drove an inverter whose VDDL supply was still at 0 V. Both toggle sources now start low, and lane 1 starts 20 ns later, so the two lanes still toggle in antiphase. With that change the run at VDDH 1.08 V completed (stress bench alone at ss_cold: 1.4645 V peak, 372 ns above 1.321 V), but the run at VDDH 1.32 V still failed, and a .nodeset of the bank's state with VDDL at 0 V did not help in the transient's operating point.

The bench now starts with every supply at 0 V and raises VDDH in 200 ns before the VDDL sweep, so the operating point is the trivial one and the VDDH power-up is checked for stress too.

The stress bench alone at ss_cold and tt, VDDH 1.32 V, then completed: 1.645 V peak and 962 ns above 1.321 V at ss_cold, 1.629 V and 949 ns at tt (schematic).
