# Stress bench operating point at ss_cold

In the CI run of 2026-12-20 both stress runs at ss_cold stopped in the operating point (gmin and source stepping failed, then "timestep too small").

Two causes were found. The toggle source of lane 1 started at 1.2 V, the top of its pulse, and drove an inverter whose VDDL supply was still at 0 V. Both toggle sources now start low, and lane 1 starts 20 ns later, so the two lanes still toggle in antiphase. With that change the run at VDDH 1.08 V completed (stress bench alone at ss_cold: 1.4645 V peak, 372 ns above 1.321 V), but the run at VDDH 1.32 V still failed. A .nodeset of VALID low, BOOST high and ISO low, the state the bank has with VDDL at 0 V, let the operating point of that deck converge when it was run alone.
