# Boosted gates dip below 0 V

In hand runs of the delay bench (schematic), GA and GB dipped to between -12 and -19 mV at VDDL 0.5 V and to -31 mV at VDDL 1.2 V as their hold devices turned on. The plan allows no edge to kick a gate below 0 V, because a gate whose drain is about to rise to VDDH then sees more than VDDH across it. The dip comes from the gate-drain coupling of the pull-down as its drain rises, not from the kick, which the hold devices wait for. It is open, and the stress rows, which measure every terminal pair, are where it would show.
