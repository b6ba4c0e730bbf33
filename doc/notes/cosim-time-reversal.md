# Time reversal in the d_cosim shim

In the CI run of 2026-12-20 the wake bench at ff_hot, with a 10 us ramp to VDDL 0.6 V, stopped with "time reversal (7.919999e-06 -> 7.91910501e-06) in Icarus Shim VPI". The analog solver rejected a time step after the Icarus shim had already advanced to its end, and the shim cannot step back. The bank benches now run the sequencer as a Verilator library, which has not stopped a run.

## What was tried

Every run below is schematic and was made with `signoff sim` on one corner and one combination of the bench's parameters, with the live-phase decks of this branch unless the first column says otherwise.

| Run | Step cap | trtol | Sequencer | Result | CPU time |
|---|---|---|---|---|---|
| wake, ff_hot, 10 us ramp to 0.6 V, CI run of 2026-12-20 (deck with `.ic` presets) | 5 ns | 7 | Icarus | stopped at 7.92 us | |
| wake, ff_hot, 10 us ramp to 0.6 V | 2 ns | 1 | Icarus | completed, wake_ns = 0 | 383 s |
| iso_ramp, ss_cold, 100 ns ramp to 1.2 V | 2 ns | 1 | Icarus | stopped at 720 ns, "time reversal (7.2e-07 -> 7.193544687e-07)" | |
| iso_ramp, ss_cold, 100 ns ramp to 1.2 V | 1 ns | 1 | Icarus | completed, worst_pct = 0.990 | 69 s |
| iso_ramp, ss_cold, 100 ns ramp to 1.2 V | 2 ns | 1 | Verilator | completed, worst_pct = 1.000 | 60 s |

A smaller step cap makes a rejected step less likely but does not rule it out, because the solver still rejects a step wherever a latch or comparator flips. The Verilator shim takes the rejected step without complaint, so iso_off, iso_ramp and wake include benches/sequencer_verilator.inc in place of ip/gl_sequencer_cosim.sp and keep the 2 ns cap. The Icarus build stays for the sequencer's own benches.

## Verilator build

`make cosim-verilator`, which `make build` runs, calls ngspice's vlnggen script on the wrapper rtl/gl_sequencer_cosim.sv and writes build/cosim/verilator/gl_sequencer_cosim.so. The wrapper has one input vector and one output vector, because Verilator reorders separate ports. vlnggen names its library after the first source whose name ends in .v, so the make target links the wrapper under that name first. Both shims fill a vector from its most significant bit, so the wrapper serves both. signoff writes the library's absolute path into each run's deck, so no link in the run folder is needed.
