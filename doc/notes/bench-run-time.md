# Bench run time

The first pattern bench took 138 s for 285 ns of the bank at tt (the pattern deck run by hand with `rusage`, schematic). `tran 10p` caps the time step at 10 ps, so ngspice took 28,000 points. The PSP model load is about 5 ms a Newton iteration for the bank, which sets the cost of every macro bench.

Three changes followed, each measured by running the deck by hand at tt.

| Change | Why | Effect |
|---|---|---|
| tstep of 50 ps to 5 ns, with the truncation error setting the step | tstep also caps the step | pattern 138 s to 70 s |
| The sequencer's clock is a digital oscillator straight into the logic | each analog clock edge, even into a gated buffer, cost the whole bank about 80 time points | iso_ramp with a 100 ns ramp, 600 ns simulated: 126 s to 24 s |
| The wake bench's toggling sources have a pulse count, from VDDL 0.3 V until 600 ns after the 0.5 V crossing | a free-running source costs time points even where a gate blocks it | a 10 us wake run fell to about 10 minutes |

The CI run of 2026-12-20 took 36 minutes on 8 cores (278 CPU-minutes). The 10 us wake runs and the stress runs, at about 8 to 10 minutes each, set its length.
