# Bench measurements

The package `measure/` turns the waveforms of a Guelift bench into the figures that signoff judges. Each bench is a plain ngspice deck that writes its waveforms with `write waves.raw`, and signoff then runs the bench's `post` command from the project root with `SIGNOFF_DIR` set to the run folder. The command reads `waves.raw` (and, for the stress figure, `run.sp` and `cells.spice`) from that folder and prints each figure as a line `name = number`.

The measurements need Python 3.11 and NumPy, and nothing else.

## Figures

| Bench | Command | Figure | Unit | Meaning |
|---|---|---|---|---|
| pattern, pattern_trip | `python3 -m measure.levels pattern --start T` | `worst_pct` | % of VDDH | Largest distance of a settled output from the rail that its input asks for |
| iso_off, iso_ramp | `python3 -m measure.levels isolation --start T --live-before T --opposite 0-7` | `worst_pct` | % of VDDH | Largest excursion of any output from 0 V while it must stay low |
| bank_delay | `python3 -m measure.levels isolation --start T --stop T2 --figure release_pct` | `release_pct` | % of VDDH | Largest excursion of any output from 0 V as the isolation is released with every input low, up to the pulses |
| stress | `python3 -m measure.stress --follow T1 T2` | `peak_v` | V | Highest voltage across any two terminals of any MOS device |
| stress | `python3 -m measure.stress --follow T1 T2` | `over_1v32_ns` | ns | Longest continuous time that one terminal pair of one device stays above 1.321 V |
| stress | `python3 -m measure.stress --follow T1 T2` | `follow_pct` | % of VDDH | The pattern figure of the outputs from T1 to T2, the pulses at VDDL 0.5 V after the sweep down |
| wake | `python3 -m measure.wake --start-level 0.5 --allowance 5e-9 --after T --live-before T --opposite 0-3` | `wake_ns` | ns | Time from VDDL rising through 0.5 V until every output follows its input |
| collapse | `python3 -m measure.collapse --live-at T --start-level 0.3` | `collapse_ns` | ns | Time from VDDL falling through 0.3 V until the last output is within 10% of VDDH of low |
| duty | `python3 -m measure.duty --start T` | `distortion_pts` | points | Output duty cycle less input duty cycle |
| duty | `python3 -m measure.duty --start T` | `rise_ns`, `fall_ns` | ns | Mean delay from an input edge to the output edge of the same direction |
| bank_delay | `python3 -m measure.delays --start T` | `rise_ns`, `fall_ns` | ns | Worst delay over every lane and every rising or falling input edge after T, from IN at VDDL/2 to the output's next crossing of VDDH/2 in the same direction; a lost pulse reads as the time to the output's next such crossing |
| bank_delay | `python3 -m measure.delays --start T` | `first_fall_ns` | ns | The worst of each lane's first falling edge after T |
| bank_delay | `python3 -m measure.delays --start T` | `worst_pct` | % of VDDH | The pattern figure of measure.levels over the same edges |

Four benches measure in the deck itself and print their figures with `echo`:

| Bench | Figure | Unit | Meaning |
|---|---|---|---|
| iso_current | `iddl_high_na`, `iddl_low_na` | nA | VDDL current of the isolated bank over eight, inputs high or low |
| iso_current | `iddh_high_na`, `iddh_low_na` | nA | VDDH current of the isolated bank over eight, inputs high or low, an eighth of the detector included |
| pattern_trip | `trip_v` | V | VDDL at which BOOST falls on a 0.05 V/us ramp with the lanes isolated |
| pattern_trip | `point_v` | V | VDDL of the pattern run, `trip_v` plus 20 mV |
| release | `enable_ns` | ns | Time from the release of ISO's source to EN at VDDH/2; a run in which EN never rises has no figure and fails |
| release | `n1_low_v` | V | Lowest N1 of the eight lanes after the release |
| bank_delay | `vx_move_mv`, `vgp_move_mv`, `pbl_move_mv` | mV | Largest rise of each bias line over the pulses, from its level 1 ns before them |

iso_current and pattern_trip average or find their values with `meas` after the circuit has settled, check the state that the figure belongs to (lanes isolated and inputs driven, BOOST high below the ramp and low through the pattern), and print `error:` and no figure when it is wrong, so signoff fails the run.

Times and levels on the command line are in seconds and volts, and SPICE suffixes are accepted (`--start 100n`). When `--start` is left out, the measurement covers the whole run.

## Vectors

The bank benches (pattern, pattern_trip, bank_delay, iso_off, iso_ramp, release, wake and collapse) must write these vectors, either as `v(name)` or as `name`:

| Vector | Meaning |
|---|---|
| `in0` to `in7` | Lane inputs, in the VDDL domain |
| `out0` to `out7` | Lane outputs, in the VDDH domain |
| `vddl`, `vddh` | The two supplies |
| `iso` | The isolation input of the bank (isolation and the live phase) |

The duty bench writes `in`, `out`, `vddl` and `vddh` for its one lane. The stress bench must write the voltage of every node that a MOS terminal touches, and nothing more (see the save list below).

An input is high while it is above half of the instantaneous VDDL, and an output is high while it is above half of the instantaneous VDDH. Edges are found at these thresholds by linear interpolation between time points.

## Output levels

For each lane, the pattern measurement finds the input edges after `--start`. It samples the output at the last time point before each next input edge and at the end of the run, where the output must have settled to the rail that the input asks for (VDDH for a high input, 0 V for a low one). The error of a sample is its distance from that rail as a percentage of VDDH at that instant, and `worst_pct` is the largest error over every lane and sample. A lane with fewer than three input edges after `--start` cannot be measured.

The isolation measurement takes the largest |v(out)| over every output from `--start`, as a percentage of the final value of VDDH. A lane whose input is low at the end of the window is measured to the end, so a latch that comes out of isolation in the wrong state is caught. A lane whose input is high at the end is measured only until ISO first falls through VDDH/2 after `--start`, because from then on its output rightly rises. The window ends at the end of the run, or at `--stop`, where the inputs' levels are then read; `--figure` gives the printed figure another name, so that one bench can print two level figures.

With `--stop`, the pattern measurement ends its window there, takes its last sample at that time, and ignores later edges. The stress bench uses it for the pulses that follow the sweep down to 0.5 V.

The measurement prints the lane, time and level of the worst sample on a line that begins with `worst:`.

## Live phase

The isolation and wake benches set each latch by running the bank live before isolating it, because an `.ic` on a latch node is overridden by the isolation clear. With `--live-before T`, the measurement finds the last rise of ISO before T, which ends the live phase, and prints each output's level 5 ns before it on a line that begins with `live:`, beside the lane's input level at the end of the run. It samples 5 ns early because the clamp pulls the outputs low within a gate delay of ISO. Where VDDL ends below 0.1 V, every input reads as low, because its level then means nothing. Each lane listed in `--opposite` must end the live phase in the state opposite to its final input, otherwise the case was not set up and the measurement fails.

## Device stress

The stress measurement reads `run.sp`, follows its `.include` cards (including `cells.spice`), and flattens the hierarchy from the top-level instances. Every instance of `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` or `sg13_hv_pmos`, and every `M` element, is a MOS device with terminals in the order drain, gate, source and bulk. A node inside an instance is named as ngspice names it (`xdut.x1.node`), a subcircuit port takes its parent's node, and nodes `0` and `gnd` are 0 V. Model libraries (`.lib`), control sections, parameters, options and comments are ignored, and the kit's other devices (`cap_cmim`, `rhigh`, `cparasitic` and the like) and XSPICE instances are skipped.

Over the whole run, the measurement takes |V| for every terminal pair (gs, gd, ds, gb, db and sb) of every device. `peak_v` is the highest value at any instant. `over_1v32_ns` is the longest continuous time that any one pair stays above 1.321 V, which is the 1.32 V limit plus the solver's own 1 mV accuracy, with the crossings found by linear interpolation. It is 0 when no pair exceeds 1.321 V. The worst device, pair and time are printed on lines that begin with `worst:` and `longest:`.

## Wake-up

The wake measurement starts at the first time after `--after` that VDDL rises through `--start-level`, and ignores the run before `--after`, where the live phase has VDDL at 1.2 V. For each lane it finds the intervals in which the output's level differs from the input's. An interval that begins at an input edge and ends within `--allowance` is ordinary propagation and is ignored, and every other interval counts, including one that is open at the start of the run or begins with an output glitch. `wake_ns` is the end of the last counted interval less the start, floored at 0, so outputs that already follow at the crossing give 0.

## Collapse

The collapse measurement first checks that every output is high at `--live-at`. It then finds VDDL falling through `--start-level` after that time, and for each lane the last instant at which the output is above 10% of VDDH. `collapse_ns` is the latest of these less the crossing, floored at 0, because outputs that are already low took no time. An output still above 10% of VDDH at the end of the run fails the measurement.

## Save list

The stress bench must save every MOS terminal and nothing else (`save all` writes about 2,200 vectors). Its control section runs `python3 -m measure.saves run.sp saved.sp --also VECTORS`, which flattens the run's own deck as the stress measurement does, writes a copy of it with `.save` cards for every node that a MOS terminal touches and for the vectors named, and the deck then sources that copy, whose pass through the same control section runs the transient. The list therefore follows whatever cells signoff supplies. If the copy cannot be written, no transient runs, no `waves.raw` is written and the measurement fails.

## Duty-cycle distortion

The duty measurement takes every whole input period (rising edge to rising edge) after `--start`, and pairs each input edge with the first output edge of the same direction that follows it. `distortion_pts` is the output duty cycle less the input duty cycle over these periods, in percentage points, and is positive when the output's high time is longer. A 3 ns rising delay and a 1 ns falling delay on a 50 MHz clock therefore give -10 points. `rise_ns` and `fall_ns` are the mean delays of the rising and falling edges.

## When a figure cannot be measured

A measurement that cannot produce its figure prints no figure, writes the reason on stderr after `cannot measure:`, and exits with code 1, so signoff fails the run. These cases fail:

| Measurement | Failure |
|---|---|
| Every one | `SIGNOFF_DIR` unset, `waves.raw` missing, empty, truncated or garbled, a needed vector missing or not finite, more or fewer than one transient plot |
| Output levels | A lane with fewer than three input edges in the window, a window outside the run, VDDH below 0.1 V, no rise of ISO before `--live-before`, a lane of `--opposite` whose live phase ended in the state of its final input |
| Device stress | A line that cannot be parsed, an included file that is missing, an instance of an undefined subcircuit or with the wrong number of nodes, a bare OSDI (`N`) instance, no MOS device, a MOS terminal missing from `waves.raw` |
| Wake-up | No rise of VDDL through the start level after `--after`, an output that still disagrees with its input at the end of the run, a failed live-phase check |
| Collapse | An output not high at `--live-at`, no fall of VDDL through the start level, an output still above 10% of VDDH at the end of the run |
| Save list | A deck without `.end`, no MOS device, any fault that the stress measurement's netlist reader reports |
| Duty-cycle distortion | Fewer than three whole periods, an output that misses an input edge |
| Bank delays | A lane without both rising and falling input edges after `--start`, an input edge after which the output never crosses VDDH/2 in the same direction, any failure of the output levels |

## Bank bench timing

Some measurement options depend on when a bench does what, so if you move a step in a deck, move the option in the configuration too.

| Bench | Step | Time | Option that depends on it |
|---|---|---|---|
| pattern, pattern_trip | isolation released, first pattern edge | 20 ns, 50 ns | `--start 45n` |
| iso_off, iso_ramp, wake | live phase at VDDL 1.2 V, ended by the sleep request | 150 to 460 ns | `--live-before` |
| iso_off, iso_ramp, wake | inputs take their values for the case, VDDL removed | 520 ns, 550 to 650 ns | `--start 650n` (iso_off), `--after 700n` (wake) |
| iso_ramp, wake | ramp under test starts | 800 ns | `--start 800n`, `--live-before 800n` |
| stress | VDDL collapse from 1.2 V | 750 to 760 ns | |
| stress | sweep up at 1 V/us, all lanes switching around the BOOST trip, pulses at 1.2 V | 1000 to 2300 ns | |
| stress | sweep down to 0.5 V, then 10 ns pulses | 2300 to 3000 ns, 3000 to 3100 ns | `--follow 2995n 3115n` |
| collapse | VDDL from 1.2 V to 0 | 300 to 310 ns | `--live-at 295n` |
| bank_delay | isolation released, every input low | 10 us | `--start 9900n --stop 10990n` (release_pct) |
| bank_delay | four 10 ns pulses on every input, after a 1 us low hold | 11 us to 11.08 us | `--start 10990n` |

pattern_trip runs two transients in one deck. The first ramps VDDL from 0.55 VDDH to 0.72 VDDH at 0.05 V/us with the lanes isolated and finds `trip_v` where BOOST falls through VDDH/2. The second runs the pattern at `trip_v` plus 20 mV, and only that run is written to `waves.raw`.

## Running by hand

You can run a measurement from the project root on any run folder that signoff left under `build/signoff/`, for example:

```
SIGNOFF_DIR=path/to/run/folder python3 -m measure.levels pattern --start 100n
```

Progress lines begin with the module's name, the detail lines with `worst:` or `longest:`, and only the figures contain ` = `.

The tests are in `tests/test_measure_*.py`. Run them from the project root with `python3 -m pytest tests/test_measure_*.py`. They write their own raw files, and three of them also run ngspice, one on a resistor-capacitor step and two on a kit inverter pair (which needs `PDK_ROOT`), to check the reader, the node names and the save list against real output.
