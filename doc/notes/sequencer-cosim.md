# Sequencer in d_cosim

Four faults were met while bringing the sequencer into ngspice.

| Fault | Cause | Fix |
|---|---|---|
| Two clock edges for one | adc_bridge gives X between in_low and in_high, and Icarus takes 0 to X to 1 as two rising edges | One threshold, in_low = in_high = VDDH/2 |
| Inputs in the wrong order | The Icarus shim fills each vector from its most significant bit | The wrapper maps inputs[3] to clk, and so on |
| Every output stuck low | A d_cosim path that does not resolve is only a warning, and ISO then stays low with the lanes enabled | signoff links the built file into each run folder; a deck run by hand must check ISO after reset |
| Path not found by hand | ngspice lowercases the d_cosim path and does not expand $ROOT in it | A link named $root to the project in the run folder |
