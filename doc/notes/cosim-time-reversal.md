# Time reversal in the d_cosim shim

In the CI run of 2026-12-20 the wake bench at ff_hot, with a 10 us ramp to VDDL 0.6 V, stopped with "time reversal (7.919999e-06 -> 7.91910501e-06) in Icarus Shim VPI". The analog solver rejected a time step after the Icarus shim had already advanced to its end, and the shim cannot step back. The other 19 wake runs and all the isolation runs completed.

The run gives no value, so wake_time is unmeasured there. A fix is still to be chosen: a smaller largest time step in the long wake runs, or the Verilator build of the sequencer for d_cosim, whose handling of a rejected step has not been tried.
