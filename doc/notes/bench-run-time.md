# Bench run time

The first pattern bench took 138 s for 285 ns of the bank at tt. `tran 10p` caps the time step at 10 ps, so ngspice took 28,000 points. The PSP model load is about 5 ms a Newton iteration for the bank, which sets the cost of every macro bench.

The benches now give tstep of 50 ps to 0.5 ns and let the truncation error control the step. The long ramps start the sequencer's clock just before VDDL can reach VALID's threshold, and the wake bench's toggling inputs change only on the clock's edges, so that the solver takes one set of small steps for both.
