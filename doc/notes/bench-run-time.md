# Bench run time

The first pattern bench took 138 s for 285 ns of the bank at tt (the pattern deck run by hand with `rusage`, schematic). `tran 10p` caps the time step at 10 ps, so ngspice took 28,000 points. The PSP model load is about 5 ms a Newton iteration for the bank, which sets the cost of every macro bench.

Three changes followed, each measured by running the deck by hand at tt.

| Change | Why | Effect |
|---|---|---|
| tstep of 50 ps to 5 ns, with the truncation error setting the step | tstep also caps the step | pattern 138 s to 70 s |
| The sequencer's clock is a digital oscillator straight into the logic | each analog clock edge, even into a gated buffer, cost the whole bank about 80 time points | iso_ramp with a 100 ns ramp, 600 ns simulated: 126 s to 24 s |
| The wake bench's toggling sources have a pulse count, from VDDL 0.3 V until 600 ns after the 0.5 V crossing | a free-running source costs time points even where a gate blocks it | a 10 us wake run fell to about 10 minutes |

The CI run of 2026-12-20 took 36 minutes on 8 cores (278 CPU-minutes). The 10 us wake runs and the stress runs, at about 8 to 10 minutes each, set its length.

## Bank benches

The table below gives the CPU time of one run of each bank bench as these benches were first written, with the first-cut lane, measured with `/usr/bin/time` around `signoff sim -j 1` of one corner and one combination of the bench's parameters (user plus system time of signoff, ngspice and the post command). Every run is schematic. The machine was shared with other simulations, so the times may read 10 to 30% high. The runs column counts the runs that `signoff run` makes of the bench, corners times combinations of `at` times samples, over every configuration in signoff/. The estimate takes the tt figure for the tt, ff_hot and fs_hot runs and the ss_cold figure for the ss_cold and sf_cold runs.

| Bench | Case timed | CPU per run, tt | CPU per run, ss_cold | Runs | Estimate, CPU-minutes |
|---|---|---|---|---|---|
| pattern | VDDL 0.5 V, corner VDDH | 150 s | 82 s | 22 | 46 |
| stress | VDDH 1.32 V | 214 s | 193 s | 10 | 34 |
| iso_off | | 45 s | 46 s | 5 | 4 |
| iso_ramp | 100 ns ramp to 1.2 V | 59 s | 70 s | 10 | 11 |
| iso_ramp | 10 us ramp to 0.5 V | 99 s | 87 s | 10 | 16 |
| wake | 100 ns ramp to 1.2 V | 156 s | 151 s | 10 | 26 |
| wake | 10 us ramp to 0.6 V | 397 s | 294 s | 10 | 59 |
| leak_macro | VDDL 0.5 V | 50 s | 51 s | 2 | 2 |
| iso_current | VDDL 1.2 V | 15 s | 16 s | 2 | 1 |
| collapse | | 15 s | 25 s | 5 | 2 |
| pattern_trip | corner VDDH | 158 s | 159 s | 5 | 13 |
| Total | | | | 91 | 214 |

The sum is well over the 90 CPU-minutes aimed at for these benches, and with the other benches CI would pass its 180 CPU-minutes. Three things set most of it:

- Every bank bench that switches lanes sets `.option trtol=1`. The pattern deck at tt, VDDH 1.2 V, VDDL 0.5 V stopped with "timestep too small" on an output edge with a 5 ns step cap, the stress deck at tt and VDDH 1.32 V stopped on a latch flip with a 2 ns cap and as BOOST switched with a 1 ns cap, and the BOOST search of pattern_trip stopped as BOOST switched with a 20 ns cap. Each of those runs completed with trtol=1. It costs about 60% in the pattern deck (by hand at tt, 84 s and 2,446 points at trtol 7 with a 2 ns cap, 136 s and 4,459 points at trtol 1 with a 5 ns cap) and nothing in the wake deck, whose steps the sequencer's clock events already set (4,121 points either way at tt with a 100 ns ramp). Once the rebuilt lane is in, try the default again on the slow and fast corners before CI relies on it.
- The lock asks for 20 runs each of wake and iso_ramp and 22 of pattern, and each lane edge costs about 100 time points of the whole bank.
- The 10 us wake run takes 12,316 points for 11 us at tt, although its toggling inputs now reach the lanes only from VALID on (12,822 points when they toggled from VDDL 0.35 V). Most of those points fall where no lane switches, about one a nanosecond, or ten for each edge of the 50 MHz clock into the sequencer. Check whether the clock's events set those steps before anything else is cut.

The step cap matters less than expected, because the switching and the clock events set the steps. At tt the stress deck took 214 s with a 2 ns cap and 220 s with a 5 ns cap, the wake run with a 100 ns ramp 154 s and 156 s, and the wake run with a 10 us ramp 450 s with either.

The stress bench writes 270 vectors besides time (every node that a terminal of the run's 528 MOS devices touches), 14 MB a run, where `save all` wrote about 2,200 vectors and 287 MB. The pattern bench's 500 ns hold costs few points, because no edge falls in it.

## CI run of commit 892376e

This run of `.ci/run` on a clean clone took 3292 s of wall time on 8 cores. The minutes below are the time from writing each run's deck to its log's last write, summed over the runs of each bench, which is the CPU time of a single-threaded ngspice run where no two runs share a core. The sum is about 410 CPU-minutes, more than twice the 180 aimed at, and a 2-core machine would take over three hours, past CI's 120-minute limit.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| guelift | delay | 122 | 101.5 |
| guelift | wake | 20 | 77.0 |
| guelift | pattern | 22 | 73.9 |
| guelift | detector | 160 | 58.6 |
| guelift | iso_ramp | 20 | 31.3 |
| guelift | stress | 10 | 29.9 |
| gl_detector | detector | 40 | 13.4 |
| guelift_project | pattern_trip | 5 | 11.2 |
| guelift | iso_off | 5 | 4.8 |
| guelift | duty | 5 | 4.3 |
| guelift_project | collapse | 5 | 1.9 |
| guelift | leak_macro | 2 | 1.8 |
| guelift | startup | 10 | 1.2 |
| guelift_project | iso_current | 2 | 0.5 |
| guelift | leak_lane | 2 | 0.2 |
| | Total | 430 | 411.5 |

The delay bench costs 50 s a run, four times the first cut's, because each run holds three lanes, the extracted detector and two 500 ns holds, and lanes that miss their edges at ss_cold take many more time points. The detector rows cost 22 s a run on the extraction, against 7 s on the schematic, over 160 mismatch runs. The faults check reran detector_startup at every corner (26 s of wall time) besides. These have not been cut yet. The first things to try are the delay bench without its informative inv_1 and BOOST-low lanes in the mismatch runs (a separate bench of one run a corner), the default truncation error where the new lane no longer needs trtol=1, and fewer points in the 10 us wake runs where no lane switches.

The run of commit 49630ee, which `.ci/run` now closes with the CPU time of every process it started, gave the same figures in 3046 s of wall time and 380 CPU-minutes (378 user, 1.6 system), over twice the 180 aimed at.
