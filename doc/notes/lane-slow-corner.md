# Lane at the slow corner

At ss_cold and VDDL 0.5 V the lane does not follow 10 ns pulses (delay bench by hand, schematic). With a 120 ns period the rising delay was 57 ns and the falling edge did not finish. At sf_cold it gave 13.0 ns rising and 15.2 ns falling at VDDH 1.08 V, and with mismatch samples the lane stuck with its output high.

A chain of plain inverters (NMOS 1 um, PMOS 1.6 um, each driving the next, a scratch deck run by hand, schematic) takes 7.9 ns a stage at ss_cold and VDDL 0.5 V, 2.1 ns at sf_cold and 0.9 ns at tt. The NMOS gives 0.026, 0.71 and 5.9 uA/um there at a gate voltage of 0.4, 0.5 and 0.6 V, so a stage switches only once its input is nearly at the rail. The lane has at least two VDDL stages before the latch (the input NAND, which the isolation needs, and the A inverter that charges GA through the precharge PMOS), and the kick comes after GA has charged. The plan's budget of four VDDL stages in 2.0 ns is about fifteen times short of what the devices give.

Four versions were tried at the slow corners.

| Version | Change | ss_cold, VDDH 1.08 V | sf_cold, VDDH 1.08 V |
|---|---|---|---|
| v1 | smaller input NAND and A inverter, GB driven from NOT A | no edge | rise 19.3 ns, fall fails |
| v2 | GB hold gated by IN, limiters 1.0 um long | no edge at 40 ns; rise 58.4, fall 44.0 ns at 120 ns | 12.97 / 14.59 ns |
| v3 | v2 with a smaller input NAND and kick NANDs | no edge | 17.47 / 13.35 ns |
| v2b (kept) | GB hold gated by IN only | no edge at 40 ns; rise 57.0 ns at 120 ns | 13.02 / 15.24 ns |

The GB hold was gated by A, which falls one stage after B rises, so B had to charge GB through its precharge PMOS against the hold, and at sf_cold the falling edge never finished. Gating the hold from IN releases it before B rises. That fix is kept. The slow corners need a lane with no VDDL stage between the input and the boosted gates, which the input gate of DR1 rules out as drawn, so the lane goes back to design review.
