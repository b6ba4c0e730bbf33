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
- The 10 us wake run takes 12,316 points for 11 us at tt, although its toggling inputs now reach the lanes only from VALID on (12,822 points when they toggled from VDDL 0.35 V). The section on the cuts below shows where those points fall: the digital clock's events set no time step, and where no lane switches the 5 ns cap of `tran 5n` did.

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

The delay bench costs 50 s a run, four times the first cut's, because each run holds three lanes, the extracted detector and two 500 ns holds, and lanes that miss their edges at ss_cold take many more time points. The detector rows cost 22 s a run on the extraction, against 7 s on the schematic, over 160 mismatch runs. The faults check reran detector_startup at every corner (26 s of wall time) besides. The section on the cuts below gives what was changed after this run.

The run of commit 49630ee, which `.ci/run` now closes with the CPU time of every process it started, gave the same figures in 3046 s of wall time and 380 CPU-minutes (378 user, 1.6 system), over twice the 180 aimed at.

## Cuts after the CI run of 49630ee

Every time below is the CPU time (user plus system, from `/usr/bin/time`) of `signoff sim CONFIG BENCH --corner C -j 1` with the bench's own parameters, divided by the runs that the call made, so it holds signoff's share of a few seconds a call and the post command. The lanes are schematics with extracted wire loads, and the detector is extracted in signoff/guelift.toml and a schematic in signoff/guelift_project.toml. The machine was shared with up to three other workers, so a time can read 10 to 40% high: two hand runs of nearly the same delay deck took 13 s and 19 s an hour apart. Before and after are the decks of commit 4c93069 and of this change, run on the same machine on 2026-12-20.

### What changed

| Change | Benches | Why |
|---|---|---|
| KLU as the linear solver (`klu` in `[spice] options` of all three configurations) | all | The extracted detector's resistor network makes the matrix large. By hand at tt the detector bench took 5.1 s in place of 10.4 s and the delay bench 13 s in place of 21 s, with the same figures to 0.01 mV and 0.001 ns; the bank benches, which spend their time in the PSP models, gain little (pattern 163 s against 172 s). |
| The mismatch runs hold the lane under test and two boosted neighbours; the BOOST-low and inv_1 lanes moved to the bench delay_reference, run once a corner without mismatch as four stretch rows of signoff/guelift_project.toml | delay, delay_reference | The neighbours stay, because their kick on PBL, VX and VGP slows the lane's first falling edge (see below). |
| A 20 ns step cap in place of the 1 ns that `tran 1n` set; the input charge taken from the running integral | delay, delay_reference | The holds need no finer step. `meas integ` misreads a window that starts inside a long step (-10.4 fF in place of 22.4 fF), so input_ff reads `integ()` at both ends of the window. |
| A 500 ns step cap in place of 50 ns | detector | 10 mV of the slow ramp; the comparators' edges set their own steps. |
| VDDH rises from 0 V, the detector settles for 10 us, the sleep request comes at 1000 ns after the settling and is dropped at 2200 ns, and the ramp starts at 2300 ns (benches/live_phase.inc) | wake, iso_off, iso_ramp | The wake deck stopped in the operating point at ss_cold. The detector needs the settling: without it VALID rose 40 ns early on the ramp and the wake figure came out 40 ns short. The settled detector raises VALID up to 270 ns and drops it up to 400 ns after VDDL, so the old schedule (request at 450 ns, dropped at 700 ns) left the lanes unset at ss_cold and sf_cold. |
| A 200 ns step cap in place of 5 ns | wake, iso_off, iso_ramp | The clock's events set no time step, so the cap alone set one point every 5 ns where nothing switched. |
| Toggling starts no earlier than 200 ns before VDDL crosses 0.5 V, dropping whole 240 ns periods so that every remaining edge falls where it did | wake | Each input edge costs the bank about 100 time points, and on a 10 us ramp the lanes toggled for over a microsecond below 0.5 V. |
| `reltol=1e-3` in the deck | pattern, pattern_trip, wake, iso_off, iso_ramp | The project's 1e-4 doubles the time points of every lane edge, and these figures are levels against a 10% limit and times against a 500 ns limit. |
| Default truncation error; `trtol=1` kept at the cold corners in pattern and everywhere in wake, iso_off and iso_ramp | pattern, pattern_trip, stress | Every CI run of stress and pattern_trip, and every tt and hot run of pattern, completed without it. |
| A 20 ns step cap in place of 2 ns | stress | Quiet stretches took a point every 2 ns. |
| A 50 ns step cap on the search ramp | pattern_trip | 2.5 mV of the ramp; BOOST's edge sets its own steps. |
| A 0.5 ns step cap in place of 50 ps | duty | The edges set their own steps. |

### Figures before and after

| Bench, case | CPU per run, before | CPU per run, after | Figures, before | Figures, after |
|---|---|---|---|---|
| delay, tt, VDDL 0.5 V, 2 samples and nominal at each VDDH end | 46 s | 21 s | nominal rise 2.525 / 2.666 ns, fall 4.792 / 4.260 ns, boost_mv 57.5, input_ff 22.4 | 2.523 / 2.659 ns, 4.772 / 4.252 ns, 57.8, 22.4 |
| delay, ss_cold, the same | 24 s | 15 s | nominal rise 1046 ns, fall 555 ns (no edge) | the same to 0.02 ns |
| detector, tt, 2 samples at each VDDH end | 17 s | 7.3 s | rise_v 0.37257 to 0.45864 V, fall_v 0.33365 to 0.41571 V | 0.37254 to 0.45862 V, 0.33362 to 0.41569 V |
| detector, ss_cold, the same | 22 s | 8.2 s | rise_v 0.37426 to 0.45932 V, fall_v 0.33225 to 0.41059 V | 0.37418 to 0.45926 V, 0.33222 to 0.41059 V |
| pattern, tt, VDDH 1.08 V, VDDL 0.5 V | 172 s | 40 s | 3.1e-5 % | 4.2e-5 % |
| pattern, ss_cold, VDDH 1.08 V, VDDL 0.5 V | 283 s | 84 s | 100.1 % | 100.5 % |
| stress, tt, VDDH 1.32 V | 156 s | 94 s | 2.134 V, 741.6 ns | 2.129 V, 741.9 ns |
| stress, ss_cold, VDDH 1.32 V | 214 s | 80 s | 2.161 V, 952.9 ns | 2.161 V, 952.9 ns |
| wake, tt, 100 ns ramp to 0.6 V | 118 s | 51 s | 338.3 ns | 338.3 ns |
| wake, tt, 10 us ramp to 0.6 V | 328 s | 110 s | 0 ns | 0 ns |
| wake, ss_cold, 100 ns ramp to 0.6 V | stopped in the operating point | 56 s | none | 701 ns |
| wake, sf_cold, 100 ns ramp to 0.6 V | live phase refused (CI run of 892376e) | 61 s | none | 419 ns |
| iso_ramp, tt, 100 ns ramp to 1.2 V | 73 s | 35 s | 0.0072 % | 0.0068 % |
| iso_ramp, tt, 10 us ramp to 0.5 V | 118 s | 33 s | 0.0074 % | 0.0068 % |
| iso_ramp, ss_cold, 100 ns ramp to 1.2 V | 84 s | 35 s | 0.0056 % | 0.0054 % |
| iso_off, tt | 67 s | 27 s | 6.5e-6 % | 6.4e-6 % |
| iso_off, ss_cold | 78 s | 29 s | 1.2e-5 % | 3.7e-7 % |
| pattern_trip, tt | 138 s | 38 s (mean of the five corners) | trip 0.757 V, 1.2e-4 % | 0.7568 V, 2.1e-4 % |
| pattern_trip, ss_cold | 100 s | | trip 0.6793 V, 100 % | 0.6793 V, 100 % |
| duty, five corners | 27 s (with KLU) | 15 s | -1.646 points at fs_hot | -1.645 points |

The mismatch samples of the delay bench are not the same draws as before, because the draws follow the netlist, so a single sample moves (tt, VDDH 1.08 V, sample 1: fall 4.917 ns before, 4.842 ns after); the nominal runs compare like for like. The ss_cold and sf_cold wake figures are new: the old deck gave none there.

### What was tried and left out

| Trial | Run | Result |
|---|---|---|
| delay with the lane under test alone | delay, every corner, nominal, VDDL 0.5 V | The first falling edge comes 6 to 12% sooner than with the two neighbours (tt, VDDH 1.08 V: 4.33 against 4.77 ns; fs_hot 4.77 against 5.42 ns; sf_cold, VDDH 1.32 V, 4.80 against 5.16 ns), because the neighbours' edges kick PBL, VX and VGP. With the neighbours on a bias block of their own the lane's figure was that of the lane alone. One lane costs about half as much (tt, VDDH 1.08 V, by hand: 12 s against 25 s a mismatch run). |
| delay with the default truncation error | delay, every corner, nominal | Falling delays 0.7 to 2.4% shorter (sf_cold, VDDH 1.08 V: 5.69 against 5.83 ns), boost_mv up to 23% lower |
| delay and detector with `reltol=1e-3` | delay, every corner, nominal; detector, tt and ss_cold, 2 samples | Falling delays 0.6 to 2.5% shorter; thresholds moved by up to 4 mV |
| pattern with the default truncation error | pattern, every corner and parameter | With `reltol=1e-4`, sf_cold at VDDH 1.32 V and VDDL 0.5 V stopped with "timestep too small" at 115 ns; with `reltol=1e-3`, ss_cold at the same point stopped at 125 ns. The tt and hot runs completed both ways. |
| detector with a 1 us or 2 us cap | detector, tt, by hand | 1 us gained 8%; 2 us left too few points on the 1.2 V plateau and `idd_ua` failed |
| the sequencer's clock idled by VALID | wake, tt, by hand | A source that reads VALID stopped the run with "timestep too small" at node valid, and the clock costs no time points anyway |

### Estimated CI share

Runs counts every run that `signoff run` makes over the three configurations. The estimate takes each run's time from the measured runs of its corner where there are some, and otherwise the tt figure for tt, ff_hot and fs_hot and the ss_cold figure for ss_cold and sf_cold.

| Bench | Runs | CPU per run, tt | CPU per run, ss_cold | Measured by | Estimate, CPU-minutes | CI run of 892376e |
|---|---|---|---|---|---|---|
| delay | 122 | 21 s | 15 s | tt and ss_cold, 2 samples at each VDDH end | 37.7 | 101.5 |
| wake | 20 | 51 s (100 ns), 110 s (10 us) | 56 s (100 ns), 87 s (10 us) | also sf_cold and ff_hot with 100 ns ramps | 26.7 | 77.0 |
| detector (guelift) | 160 | 7.3 s | 8.2 s | tt and ss_cold, 2 samples at each VDDH end | 20.4 | 58.6 |
| pattern | 22 | 40 s | 84 s | every run | 19.8 | 73.9 |
| stress | 10 | 64 s, 94 s | 69 s, 80 s | every run | 12.8 | 29.9 |
| iso_ramp | 20 | 33 s to 35 s | 35 s, 40 s | five cases | 11.8 | 31.3 |
| detector (gl_detector) | 40 | 7.3 s | 8.2 s | as above | 5.1 | 13.4 |
| pattern_trip | 5 | 38 s | 38 s | every run | 3.1 | 11.2 |
| iso_off | 5 | 27 s | 29 s | tt, ss_cold, sf_cold | 2.4 | 4.8 |
| delay_reference | 5 | 24 s | | every run | 2.0 | |
| collapse | 5 | 21 s | | every run | 1.8 | 1.9 |
| leak_macro | 2 | 39 s | | every run | 1.3 | 1.8 |
| duty | 5 | 15 s | | every run | 1.2 | 4.3 |
| startup, and its rerun by the faults check | 20 | 6.5 s | | every run | 2.2 | 1.2 |
| iso_current, leak_lane | 4 | 13 s, 5 s | | every run | 0.6 | 0.7 |
| Total | 445 | | | | 148.9 | 411.5 |

The same method gives 362 CPU-minutes for the decks of commit 4c93069, against the 380 that `.ci/run` printed for the run of 49630ee, so the cut decks should take about 150 to 160 CPU-minutes of a whole CI run, builds, DRC, LVS and tests included. That meets the 180 aimed at, but not 150 with margin. The delay bench is the largest share. Without its two neighbours it would take about 19 CPU-minutes less, but its falling delays would read 6 to 12% short, as the table above shows.

## Decks of the final CI run

The cuts above were measured on the decks of one working copy. The project took only part of them, together with changes of its own that cost time:

| In the project | Not taken |
|---|---|
| KLU, asked for by every deck of signoff/guelift.toml but the detector bench (under it one detector run of 160 stopped with "timestep too small" in the CI run of commit 800f333), and by the configurations guelift_project, gl_detector and gl_lane; the step cap of the pattern_trip search (50 ns) | the delay_reference split with two neighbour lanes: the delay bench keeps its BOOST-low and inv_1 lanes, so each run still holds three lanes |
| the live phase from VDDH at 0 V with a 10 us start (wake, iso_off, iso_ramp), their 200 ns step caps, `reltol=1e-3` and the wake toggles dropped before the crossing | `reltol=1e-3` and the default truncation error in pattern and pattern_trip |
| | the default truncation error in stress |
| | the step caps of delay, detector and duty: with KLU, the detector bench at sf_cold, VDDH 1.08 V, sample 2 stopped with "timestep too small" under the 500 ns cap in a CI run of commit a116fb7, and passed with either change alone |

Added since, each at a cost in time: every bench simulates the extracted lane as well as the extracted detector; the stress, pattern and pattern_trip decks raise VDDH from 0 V and wait 8 us for start-up, with a 20 ns step cap over the wait; the startup bench carries eight lanes on the bias lines; and the project's own delay_trip bench runs once a corner. The CPU time of the final CI run is in the README.


## Cuts after the CI run of 800f333

The CI run of commit 800f333 took 357 CPU-minutes and stopped after signoff/guelift.toml, so signoff/guelift_project.toml would have come on top. Its guelift benches took 341.5 of those minutes: delay 92.7 (122 runs), pattern 90.5 (22), detector 47.0 (160), stress 37.0 (10), wake 35.0 (20), iso_ramp 21.6 (20), startup 6.7, iso_off 4.2, duty 3.9, leak_macro 2.6 and leak_lane 0.3. This section finds where that time goes on the present decks, gives the cuts taken, and estimates a whole CI run with them. Every run in it simulates the extracted lane and the extracted detector.

You can repeat each measurement in the same way. A deck was run by hand from the run folder that `signoff sim` left (run.sp, cells.spice and the .spiceinit of its spice/ folder), with `rusage all` after the transient and `/usr/bin/time` around ngspice, and the time points of each stretch were counted from waves.raw. Where a whole bench was checked, the times are those of `signoff sim ... -j 1` to `-j 3`, from each run's deck to the last write of its log. The machine ran up to eleven simulations on eight cores while these were taken, so a time may read 10 to 30% high, and the counts of time points and Newton iterations are the figures that do not depend on the load.

### Where the time goes

| Bench, case (run by hand) | CPU | Time points, accepted and rejected | Where the points fall |
|---|---|---|---|
| delay, tt, VDDH 1.08 V, nominal | 35.4 s | 2,719 and 654, 10,560 iterations | 1,328 in the 70 ns of 10 ns pulses, 971 in the two 500 ns holds (one a nanosecond, set by `tran 1n`), 392 on the edges after the holds. Device evaluation is 84% of the time. |
| delay, ss_cold, VDDH 1.08 V, nominal | 30.5 s | 2,184 | 843 in the pulses, 972 in the holds |
| pattern, tt, VDDH 1.08 V, VDDL 0.5 V | 213 s | 5,211 and 1,901, 24,233 iterations | 3,739 in the 245 ns of random bits, about 1,000 in the 8 us wait (141 on the VDDH ramp, 274 in the next microsecond, about 300 set by the 20 ns cap from 1 to 6.9 us), 176 in the 500 ns hold |
| pattern, ss_cold, VDDH 1.32 V, VDDL 0.5 V | 298 s (signoff) | 7,136 | 5,446 in the random bits, about 1,100 in the wait |
| stress, tt, VDDH 1.32 V | 211 s (signoff) | 5,672 | 1,668 in the sweep with all lanes toggling round the BOOST trip, 920 in the pulses at 1.2 V, 1,090 in the pulses at 0.5 V, about 800 in the wait (350 of them set by the 20 ns cap) |
| detector, tt, VDDH 1.08 V, sample 1 | 26.0 s | 1,925 and 278 | 1,590 on the four 20 mV/us stretches of the triangle, about one a 50 ns cap |
| wake, tt, 10 us ramp to 0.6 V | 63 s (signoff) | 905 to 19.3 us, where it stopped | 615 in the 2.3 us live phase, 250 in the 10 us start, 35 over 7 us of ramp |
| delay_trip, tt | 90 s (signoff) | | a 5 ns cap over the 12.4 us search and a 1 ns cap over the 9.1 us delay run, 8 us of it the start-up wait |

Three findings set what can be cut:

- The delay bench's two information lanes, the one with BOOST low and the one driven by an inv_1, take two thirds to three quarters of each run. With the lane under test alone, the same deck (with the 20 ns cap below) took 8.6 s in place of 34.3 s at tt, and 8.9 s against 28.0 s when the two ran side by side (972 time points and 4,646 iterations, against 1,797 and 8,794), but its falling delay read 2.39 ns in place of 2.67 ns, because those two lanes are also the neighbours whose edges kick PBL, VX and VGP. They stay, and the delay bench still prints them.
- In the bank benches the lane edges take the points. The 8 us start-up wait holds about a fifth of the pattern run's points, and most of those follow the start-up itself, not the step cap, so a larger cap over the wait gains little (208 s against 213 s for the pattern at tt). Sharing benches/live_phase.inc would not gain either: its 10 us start and 2.3 us live phase take about 850 points in the wake deck, against about 1,000 for the 8 us wait.
- The stress bench's 264 saved vectors are not where its time goes: in a run by hand at tt the transient took 165 s of the 170 s, and the rest went to reading the deck twice and writing waves.raw. Of its quiet stretches only the wait is set by the cap; the fall to 0 V takes its points from the lanes' nodes following VDDL.

### Cuts taken

Before and after are the decks of commit e42a076 and of this change. Each was run on the same deck at the same corner; every run not marked otherwise was run by hand.

| Bench | Change | Case | CPU per run, before | CPU per run, after | Figures, before | Figures, after |
|---|---|---|---|---|---|---|
| pattern | `reltol=1e-3` in the deck, with `trtol=1` kept; a 200 ns step cap in place of 20 ns | tt, VDDH 1.08 V, VDDL 0.5 V | 213 s, 24,233 iterations | 101 s, 11,826 iterations | worst_pct 3.72e-5 % | 3.64e-5 % |
| | | ss_cold, VDDH 1.32 V, VDDL 0.5 V (signoff) | 288 s | 125 s | 4.04e-4 % | 1.26e-4 % |
| | | all 22 runs of the locked rows (signoff, `-j 1`) | 90.5 CPU-minutes in the CI run of 800f333 | 30.0 CPU-minutes, every run complete | function_typ 0.0059 % (tt, VDDL 1.2 V), function 0.0097 % (fs_hot, VDDH 1.08 V, VDDL 1.2 V), CI run of 800f333 | 0.0051 % and 0.0090 %, at the same points |
| pattern_trip | the same for the pattern run only, set by `option reltol=1e-3` before its transient; the search keeps 1e-4 and its 50 ns cap | tt | 191 s | 96 s (signoff) | trip_v 0.769164 V, worst_pct 0.00180 % | 0.76916 V, 0.00224 % |
| | | ss_cold | 174 s | 123 s (signoff) | trip_v 0.697584 V, worst_pct 2.78e-4 % | 0.697584 V, 2.09e-4 % |
| | | every corner (signoff, `-j 1`) | | 491 s for the five runs, every run complete | | 0.0036 % worst, at fs_hot |
| delay | a 20 ns step cap in place of the 1 ns that `tran 1n` set | tt, VDDH 1.08 V, nominal, both runs side by side | 35.4 s, 10,560 iterations | 28.6 s, 8,794 iterations | rise 1.8801 ns, fall 2.6663 ns | 1.8805 ns, 2.6664 ns |
| | | ss_cold, VDDH 1.08 V, nominal, side by side | 30.5 s, 8,121 iterations | 26.9 s, 6,276 iterations | rise 3.6355 ns, fall 5.3670 ns | 3.6355 ns, 5.3604 ns |
| | | every corner at both VDDH ends, nominal (before by hand, after by signoff) | 30.5 to 44.5 s | 10 runs complete | | rise and fall within 0.12 % (fall at ss_cold, VDDH 1.08 V); the BOOST-low and inv_1 lanes within 0.1 %, boost_mv within 0.9 %, input_ff within 0.6 % |
| | | two mismatch samples at each VDDH end at ss_cold, sf_cold and fs_hot (signoff, `-j 3`) | | 12 runs complete, 25 s a run with the nominal runs beside them | | delay_fall 5.88 ns worst (ss_cold, VDDH 1.08 V, sample 1), inside the 6.28 ns of the CI run's 12 samples |
| delay_trip | a 50 ns cap on the search, as in pattern_trip, and a 20 ns cap on the delay run in place of 1 ns | tt | 72.4 s (19.7 s search with 3,243 points, 51.3 s delay run with 10,280) | 31.5 s (12.4 s with 1,095, 17.7 s with 1,822) | trip_v 0.769166 V, rise 0.575 ns, fall 0.427 ns | 0.769155 V, 0.575 ns, 0.427 ns |
| | | every corner (signoff, `-j 1`) | | 107 s for the five runs, every run complete | | rise 1.882 ns worst, at ss_cold, as in the runs before this change (1.88 ns); fall 0.619 ns worst |
| duty | a 0.5 ns step cap in place of 50 ps | all five corners (signoff, `-j 2`) | 41.4 s mean | 26.3 s mean | distortion_pts -0.807 (tt), -0.776 (ss_cold), 0.619 (ff_hot), -0.135 (sf_cold), -0.738 (fs_hot) | -0.799, -0.783, 0.615, -0.145, -0.739; rise_ns and fall_ns within 0.002 ns |
| leak_macro | a 20 ns step cap in place of the 1 ns that `tran 1n` set | both runs of the row, tt, VDDL 0.5 V and 1.2 V (signoff, `-j 2`) | 55.4 s mean | 9.7 s mean | idd_ua 1.35738, 1.19066 uA | 1.35737, 1.19066 uA |
| collapse | a 20 ns step cap in place of the 2 ns that `tran 2n` set | all five corners (signoff, `-j 3`) | 24.2 s mean | 17.9 s mean | collapse_ns 2.2782 ns at ss_cold, 0 elsewhere | 2.2774 ns, 0 elsewhere |

The delay cap moves only points in the holds, where nothing switches: at ss_cold it took the run from 2,184 to 1,280 time points, but the holds' points had cost about two iterations each against three to four on an edge, so the CPU time fell less than the points. The pattern's worst_pct stays near 1e-4 % at VDDL 0.5 V and below 0.01 % at VDDL 1.2 V, at least three decades under the 10 % limit.

### Tried and not taken

| Trial | Run | Result |
|---|---|---|
| detector with a 500 ns step cap | all 160 runs | 14.6 s in place of 26.0 s at tt, thresholds within 0.05 mV, but three runs at VDDH 1.32 V (ss_cold sample 4, sf_cold samples 2 and 9) stopped with "timestep too small" at node vddl on VALID's rising edge. With a 250 ns or 200 ns cap ss_cold sample 4 still stopped. |
| detector with a 100 ns step cap | all 160 runs | 16.4 s in place of 26.0 s at tt, thresholds within 0.03 mV, but ss_cold, VDDH 1.08 V, sample 7 stopped at 64.6 us on the falling ramp, again at node vddl |
| detector with its BOOST window narrowed from 0.62 to 0.92 V to 0.55 to 0.70 of VDDH, which still holds every BOOST threshold seen (0.59 to 0.66 of VDDH) and which no row reads | tt, VDDH 1.08 V, sample 1, and tt, 2 samples at each VDDH end | 1,673 time points and 7,127 iterations against 1,925 and 7,826, rise_v and fall_v the same to 0.2 uV; 9% of the iterations, not worth a change of the ramp and a check of all 200 detector runs |
| detector under KLU | tt, by hand, 500 ns cap | 9.9 s in place of 14.6 s; not run over the set, because one detector run of 160 stopped under KLU with the 50 ns cap in the CI run of 800f333 |
| pattern with the default truncation error and `reltol=1e-3` | ss_cold, VDDH 1.32 V, VDDL 0.5 V | stopped with "timestep too small" at 8117 ns (node xld0.net1), on the first pattern edges |
| pattern with `trtol=2`, `reltol=1e-3` and the 200 ns cap | ss_cold, VDDH 1.32 V, VDDL 0.5 V, then the 20 runs at VDDH 1.08 V and 1.32 V of every corner | the first complete, 17,542 iterations against 19,902 with `trtol=1` and the 20 ns cap; of the 20, sf_cold, VDDH 1.08 V, VDDL 1.2 V stopped with "timestep too small" at 7.29 us (node out0), as VDDL rose under isolation |
| pattern with the 200 ns cap alone | tt, VDDH 1.08 V, VDDL 0.5 V | 23,586 iterations against 24,233 |
| delay with `trtol=2` | every corner at both VDDH ends, nominal | 217 s for the ten runs in place of 299 s, but the falling delay at ss_cold, VDDH 1.32 V read 1.4 % short (4.768 against 4.836 ns) and boost_mv moved by up to 2.8 % |
| delay with the lane under test alone | tt, VDDH 1.08 V | 8.6 s in place of 34.3 s, with the falling delay 10 % short (2.39 against 2.67 ns); the two lanes stay, as said above |
| stress with the default truncation error | tt, VDDH 1.32 V | 146 s in place of 170 s, peak_v 1.48905 against 1.48942 V, but over_1v32_ns 56.82 against 58.13 ns, a change larger than the row's 1 ns limit |
| stress with a 200 ns step cap | tt, VDDH 1.32 V | the same figures to the last digit, and 26,172 iterations against 26,954, 3 % fewer; not worth a check of every corner |

### Estimated whole CI run

The estimate scales each bench's minutes in the CI run of 800f333 by the ratio of its CPU per run after and before: for delay the tt ratio (0.81) for its 74 tt and hot runs and the ss_cold ratio (0.88) for its 48 cold runs, for pattern 0.47 and 0.43 in the same way, for duty 0.64 and for leak_macro 0.18. The benches of signoff/guelift_project.toml did not run in that CI run, so their rows take the runs of this section: pattern_trip by hand before (191 s at tt, 174 s at ss_cold) and by signoff after, delay_trip by hand at tt, collapse by signoff at every corner, and iso_current from the section above. The rest of the run (builds, tests, extraction, DRC, LVS, the fault check's startup runs, gl_detector and gl_lane) is the 15.5 CPU-minutes that the run of 800f333 spent outside the guelift benches.

| Configuration | Bench | Runs | CPU-minutes before | CPU-minutes after |
|---|---|---|---|---|
| guelift | delay | 122 | 92.7 | 77.5 |
| guelift | pattern | 22 | 90.5 | 41.7 |
| guelift | detector | 160 | 47.0 | 47.0 |
| guelift | stress | 10 | 37.0 | 37.0 |
| guelift | wake | 20 | 35.0 | 35.0 |
| guelift | iso_ramp | 20 | 21.6 | 21.6 |
| guelift | startup | 10 | 6.7 | 6.7 |
| guelift | iso_off | 5 | 4.2 | 4.2 |
| guelift | duty | 5 | 3.9 | 2.5 |
| guelift | leak_macro | 2 | 2.6 | 0.5 |
| guelift | leak_lane | 2 | 0.3 | 0.3 |
| guelift_project | pattern_trip | 5 | 15.2 | 8.2 |
| guelift_project | delay_trip | 5 | 6.0 | 2.6 |
| guelift_project | collapse, iso_current | 7 | 2.4 | 1.9 |
| | rest of the run | | 15.5 | 15.5 |
| | Total | | 380.6 | 302.2 |

A whole CI run with these cuts should therefore take about 302 CPU-minutes, and at the rate of the run of 800f333 (2916 s of wall time for 357 CPU-minutes on 8 cores) about 41 minutes. That is 78 CPU-minutes less than the same decks without the cuts, but it does not meet the aims of DR19 (180 CPU-minutes, 30 minutes). The settings that are left either stop runs or move figures by more than the rows allow, as the table above shows, so the remaining 122 CPU-minutes cannot come from step caps and tolerances. They sit in what the benches hold: the delay bench's three lanes in each of its 122 runs (77.5), the 160 extracted detector runs at a 50 ns cap (47.0), and the bank benches' lane edges at `trtol=1` (stress, wake, pattern and iso_ramp, 135 together).

The wake run at tt with a 10 us ramp to 0.6 V stopped with "timestep too small" at 19.3 us (node xseq.xbuffer_valid.net1) on the decks of e42a076, before any cut of this section, as three 10 us runs did in the CI run of 800f333. A run that stops costs less than one that ends, so the wake minutes may read low once those runs complete.

## CI run of commit 510b6ad

This run of `.ci/run` on a clean clone took 3091 s of wall time on 8 cores and printed 387 CPU-minutes (385.5 user, 1.7 system). The minutes below are measured as for the run of 892376e: the time from writing each run's deck to its log's last write, summed over the runs of each bench.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| guelift | delay | 122 | 92.3 |
| guelift | wake | 20 | 87.1 |
| guelift | detector | 160 | 70.5 |
| guelift | stress | 10 | 30.4 |
| guelift | pattern | 22 | 30.3 |
| guelift | iso_ramp | 20 | 22.1 |
| guelift | duty | 5 | 12.6 |
| guelift | startup | 10 | 5.6 |
| guelift | iso_off | 5 | 2.9 |
| guelift | leak_macro | 2 | 0.3 |
| guelift | leak_lane | 2 | 0.1 |
| guelift_project | pattern_trip | 5 | 10.3 |
| guelift_project | delay_trip | 5 | 2.4 |
| guelift_project | collapse | 5 | 2.2 |
| guelift_project | iso_current | 4 | 1.5 |
| gl_detector | detector | 40 | 9.6 |
| gl_lane | delay | 1 | 0.6 |
| | Total | 438 | 380.8 |

The pattern cuts above took effect (90.5 to 30.3 CPU-minutes against the run of 800f333). The wake bench went from 35.0 to 87.1: its 10 us runs stopped with "timestep too small" as VALID rose under `reltol=1e-3`, with or without KLU, and it now runs at the project's 1e-4 with a 50 ns cap and the default solver. The detector bench went from 47.0 to 70.5 with its step cap back at 50 ns. The duty bench now starts from 0 V and waits 8 us, because its operating point at ss_cold failed with NaN (3.9 to 12.6). After this run the iso_ramp bench took the project's relative tolerance too, for the same reason as the wake bench, which will add to its 22.1.

The run of commit 00f8b4e, with iso_ramp at the project's relative tolerance and the duty bench's time-out at 10 minutes, took 3574 s and 449 CPU-minutes (446.8 user, 1.9 system). Measured the same way, iso_ramp took 43.9 CPU-minutes, wake 102.3, delay 105.6, detector 72.9 and duty 12.8; the machine also carried a crossed-corner run at the lowest priority for part of it.

## CI run of commit b90873c

This run of `.ci/run` on a clean clone took 4888 s of wall time on 8 cores and printed 615 CPU-minutes (611.9 user, 3.1 system). The minutes below are measured as for the run of 892376e, from the run folders of that clone.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| guelift | wake | 20 | 117.0 |
| guelift | delay | 122 | 108.3 |
| guelift | detector | 160 | 85.0 |
| guelift | iso_ramp | 20 | 55.1 |
| guelift | pattern | 22 | 41.7 |
| guelift | stress | 10 | 37.6 |
| guelift | duty | 5 | 16.7 |
| guelift | iso_off | 5 | 9.7 |
| guelift | startup | 10 | 6.9 |
| guelift | leak_macro | 2 | 0.4 |
| guelift | leak_lane | 2 | 0.3 |
| guelift_project | iso_ramp (isolation_ramp_mismatch) | 20 | 54.8 |
| guelift_project | release | 120 | 49.6 |
| guelift_project | pattern_trip | 5 | 11.7 |
| guelift_project | delay_trip | 5 | 3.1 |
| guelift_project | collapse | 5 | 2.3 |
| guelift_project | iso_current | 4 | 1.9 |
| gl_detector | detector | 40 | 11.3 |
| gl_lane | delay | 1 | 0.5 |
| | Total | 578 | 613.9 |

Two benches are new: release, 120 runs of about 25 s, each a power-up, 10 us of settling and the release, and the 10 us iso_ramp runs with two mismatch samples, about 160 s each. The release bench keeps the default truncation error, because `trtol=1` took 841 time points in place of 465 on the nominal tt run at VDDH 1.32 V, extracted lane and detector (42 s under `signoff sim` against 23 s for the same deck without it, by hand), most of them in the first 0.5 us of the power-up; with the default the old lane still pulsed in 21 of 24 mismatch runs at tt (doc/notes/release-pulse.md). Starting it from an operating point with both supplies up took about 17 s a run (`signoff sim` at tt on commit a8c92e9), but the operating point failed in 1 of 24 mismatch runs at tt and needed source stepping in about half of the others.

iso_off now runs at the project's relative tolerance with the default solver and a 50 ns step cap, as iso_ramp and wake do: under KLU at `reltol=1e-3`, and without KLU at that tolerance, its sf_cold run stopped with "timestep too small" as VALID rose, in a CI run of commit fb19b85 and by hand. That took it from 3.0 to 9.7 CPU-minutes. The wake and iso_ramp benches took 117.0 and 55.1 CPU-minutes against 102.3 and 43.9 in the run of 00f8b4e, on the same decks with the new lane.

## CI run of commit 8e487a7

The run took 4992 s and 641 CPU-minutes (638.0 user, 3.1 system) on 8 cores and exited 2 (release_low had no figure from two runs). The table gives each bench's runs and CPU-minutes, from the run folders' times (deck written to last log written), as before. The new bank_delay bench costs most: 116.5 CPU-minutes, about a minute a run, of which the 100 ns of pulses take about two thirds of the time points.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| guelift_project | bank_delay | 120 | 116.5 |
| guelift | delay | 122 | 100.3 |
| guelift | wake | 20 | 96.7 |
| guelift | detector | 160 | 77.3 |
| guelift | iso_ramp | 20 | 48.6 |
| guelift_project | iso_ramp | 20 | 45.3 |
| guelift_project | release | 120 | 36.8 |
| guelift | pattern | 22 | 34.9 |
| guelift | stress | 10 | 28.1 |
| guelift | duty | 5 | 14.2 |
| gl_detector | detector | 40 | 8.6 |
| guelift | iso_off | 5 | 8.5 |
| guelift_project | pattern_trip | 5 | 8.4 |
| guelift | startup | 10 | 5.5 |
| guelift_project | delay_trip | 5 | 2.0 |
| guelift_project | collapse | 5 | 1.7 |
| guelift_project | iso_current | 4 | 1.4 |
| gl_lane | delay | 1 | 0.4 |
| guelift | leak_macro | 2 | 0.4 |
| guelift | leak_lane | 2 | 0.2 |
| | Total | 698 | 635.6 |

## CI run of commit 92ec0de

The run took 2405 s and 307.8 CPU-minutes (305.9 user, 1.9 system) on 8 cores and exited 0. Its decks, runs and figures are those of the run of 8e487a7, and every bench took about half the minutes that it took there; the difference was not traced. The minutes are measured as before, and the planted start-up fault's reruns are listed as startup_pull_on_nbias. A 2-core machine would take about 154 minutes, past CI's 120-minute limit.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| guelift_project | bank_delay | 120 | 55.1 |
| guelift | wake | 20 | 47.6 |
| guelift | delay | 122 | 43.6 |
| guelift | detector | 160 | 33.1 |
| guelift | iso_ramp | 20 | 23.1 |
| guelift_project | iso_ramp | 20 | 22.8 |
| guelift_project | release | 120 | 20.0 |
| guelift | pattern | 22 | 16.5 |
| guelift | stress | 10 | 16.1 |
| guelift | duty | 5 | 6.9 |
| guelift | iso_off | 5 | 4.5 |
| gl_detector | detector | 40 | 4.4 |
| guelift_project | pattern_trip | 5 | 4.4 |
| guelift | startup | 10 | 3.0 |
| guelift | startup_pull_on_nbias | 10 | 2.7 |
| guelift_project | delay_trip | 5 | 1.1 |
| guelift_project | collapse | 5 | 1.0 |
| guelift_project | iso_current | 4 | 0.7 |
| gl_lane | delay | 1 | 0.2 |
| guelift | leak_macro | 2 | 0.2 |
| guelift | leak_lane | 2 | 0.1 |
| | Total | 708 | 307.1 |

## CI run of commit 875fc35

The run took 3717 s and 459.1 CPU-minutes (456.4 user, 2.7 system) on 8 cores and exited 0. The machine ran slower than for the run of 92ec0de: the benches whose decks did not change (pattern, stress, both iso_ramp benches, bank_delay but for two measures, startup and the small project benches) took 1.7 to 2.0 times their minutes there. The table gives each bench's minutes as before, beside those of the run of 92ec0de; the planted faults' reruns (138 s of wall time in all) are left out. A 2-core machine at this speed would take about 230 minutes, and at the speed of the run of 92ec0de about 130 minutes, past CI's 120-minute limit either way.

| Configuration | Bench | Runs | CPU-minutes | Run of 92ec0de | Ratio |
|---|---|---|---|---|---|
| guelift_project | bank_delay | 120 | 109.1 | 55.1 | 1.98 |
| guelift | wake | 20 | 63.7 | 47.6 | 1.34 |
| guelift | delay | 122 | 55.5 | 43.6 | 1.27 |
| guelift_project | iso_ramp | 20 | 43.5 | 22.8 | 1.91 |
| guelift | iso_ramp | 20 | 39.9 | 23.1 | 1.73 |
| guelift | detector | 160 | 35.8 | 33.1 | 1.08 |
| guelift | pattern | 22 | 29.8 | 16.5 | 1.81 |
| guelift | stress | 10 | 26.9 | 16.1 | 1.67 |
| gl_detector | detector | 40 | 9.2 | 4.4 | 2.09 |
| guelift | duty | 5 | 8.8 | 6.9 | 1.28 |
| guelift_project | pattern_trip | 5 | 8.3 | 4.4 | 1.89 |
| guelift | iso_off | 5 | 6.3 | 4.5 | 1.40 |
| guelift | startup | 10 | 5.6 | 3.0 | 1.87 |
| guelift | model | 5 | 2.6 | new | |
| guelift_project | delay_trip | 5 | 2.0 | 1.1 | 1.82 |
| guelift_project | collapse | 5 | 1.7 | 1.0 | 1.70 |
| guelift_project | iso_current | 4 | 1.3 | 0.7 | 1.86 |
| guelift | seq_flow | 1 | 1.2 | new | |
| gl_lane | delay | 1 | 0.4 | 0.2 | 2.00 |
| guelift | leak_macro | 2 | 0.4 | 0.2 | 2.00 |
| guelift | leak_lane | 2 | 0.2 | 0.1 | 2.00 |
| | Total | 584 | 452.2 | | |

What changed, and what it saved against the benches that did not change (a ratio of about 1.8):

- release: gone. The bank_delay bench powers up, settles and releases the bank with every input low exactly as the release bench did, so release_low now reads its outputs from 100 ns before the release to 10 ns before the pulses (`--stop 10990n`), the same 120 runs with mismatch and a 1 us window in place of 80 ns. That removed 120 runs, 20.0 CPU-minutes in the run of 92ec0de.
- delay, duty, wake, iso_off and detector: KLU. Their ratios of 1.08 to 1.40 against about 1.8 put KLU at two thirds to three fifths of the default solver's time. Before CI, KLU ran every ss_cold delay run (24, with mismatch), every wake and iso_off case at every corner, and all 160 detector runs, with the figures of the default solver.
- iso_ramp: kept on the default solver. Under KLU at 1e-4 one of eight mismatch runs with the 10 us ramp stopped with a timestep too small as VALID rose (sf_cold, VDDL 1.2 V, sample 1), and both iso_ramp benches share the deck.
- detector: no step cap. KLU under a 200 ns cap took two fifths of the default solver's time on one run (1029 time points against 1949, thresholds within 0.1 mV), but 2 of 160 mismatch runs then stopped with a timestep too small at VALID's fall (sf_cold, VDDH 1.08 V, samples 2 and 6); KLU alone and the cap alone each passed those two.
- model and seq_flow: new, 2.6 and 1.2 CPU-minutes.

Tried and left, by hand on run folders that `signoff sim` wrote from commit 8f557f3's benches (extracted lane and detector, nominal): trtol of 1, 3 and 7 gave the same 2717 time points on the iso_ramp run at ss_cold with the 100 ns ramp to 1.2 V, and 6418 on the wake run at tt with the 10 us ramp to 1.2 V, so the truncation error does not set their steps; the power-up, the live phase and the input edges do (about 550, 1440 and 30 points an edge). A VDDH ramp of 1 us in place of 40 ns moved the power-up's 550 points without removing them. Starting the bench clock only 200 ns before the live phase removed 23 points of 2717, because the digital clock sets no analog steps. In bank_delay at tt, VDDH 1.08 V, sample 1, reltol=1e-3 halved the points (515 against 1151) but moved the delays by up to 0.09 ns, and was left. The 100 ns of pulses take 706 of bank_delay's 1151 points.

## CI run of commit d821453

The run, with the reset synchroniser and the datasheet added to the run of 875fc35, took 3712 s and 462.8 CPU-minutes (460.2 user, 2.7 system) on 8 cores, on the same slow machine, and exited 0 with the same figures.

