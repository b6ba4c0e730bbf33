# Lane kick held the precharge off

In a hand run of the delay bench at fs_hot (VDDH 1.32 V, schematic) the operating point found a state in which the kick KB was high while GB sat at 0.19 V. The kick's NAND saw GB above its threshold (a fast hot NMOS against a weak PMOS), the high kick held the precharge PMOS off, and GB could not charge. The kick ends only when the output follows, which needs a charged GB, so the state held and the lane did not fall.

A weak keeper PMOS (0.15 um by 2 um, gate at VSS) now joins each gate node to its input. By hand calculation it charges a floating gate in about 100 ns at tt, too slowly to drain a kick, so no stable state leaves the gate floating. The kick's NAND was also made less skewed.
