# Lane gate precharge too slow at 0.5 V

The first lane took 10 ns at tt and VDDL 0.5 V. The boosted gate GA was charged through a 1 um precharge PMOS from A, and the hold NMOS on GA was released by a NOR of A and the kick, one stage after A rose. The kick came from two minimum inverters after A, which took 2.5 ns at 0.5 V, so it arrived after the latch had already flipped on the unboosted gate.

The hold NMOS is now released by B, one stage before A rises, and is kept off by the kick's inverse while the kick is high. The kick starts when GA itself has charged (a NAND of GA and the kick enable), and ends once the output has followed. The precharge PMOS and the A inverter were widened. The delay at tt fell to 7.3 ns (delay bench by hand, tt, VDDH 1.08 V, schematic).

At 0.5 V a lv device sits near its threshold. A DC sweep of single devices (ngspice by hand, L = 0.13 um, |Vds| = 0.5 V) gave at ss and -20 C 0.71 uA/um (NMOS) and 0.44 uA/um (PMOS) at 0.5 V, against 21 uA/um for an NMOS at 0.7 V, so every VDDL gate stage takes nanoseconds there. The precharge through a PMOS is the slowest step of the lane at the slow corners.
