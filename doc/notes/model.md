# Bank model and its per-corner fit

model/gl_bank_model.sv is a real-number SystemVerilog model of the bank for chip simulations: the eight lanes' delays, their duty distortion, VALID, the isolation clamp and the wake path. The model bench (`model`, a command bench in signoff/guelift.toml) fits its delay laws to the extracted lane at each corner and checks the model against the lane at VDDL 0.6 V, the row model_delay. This note tells you how to use the model, what the bench does, and what it gave.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| vddl | in | real | VDDL in volts |
| vddh | in | real | VDDH in volts |
| in[7:0] | in | logic | lane inputs |
| iso | in | logic | isolation from the sequencer, high to clamp |
| out[7:0] | out | logic | lane outputs, low while clamped |
| valid | out | logic | the detector's VALID |

## Behaviour

| Part | What the model does | Parameter |
|---|---|---|
| VALID | rises VALID_DELAY_NS after VDDL passes VALID_RISE_RATIO of VDDH; falls at once below VALID_FALL_RATIO of VDDH; a rise that VDDL takes back within the lag never arrives | VALID_RISE_RATIO = 17/49, VALID_FALL_RATIO = 16/49, VALID_DELAY_NS = 300 |
| BOOST | low above BOOST_TRIP_RATIO of VDDH, high again BOOST_HYSTERESIS volts lower | BOOST_TRIP_RATIO = 31/49, BOOST_HYSTERESIS = 0.006 V |
| Clamp | every output low at once while iso is high (or unknown) or VALID is low | |
| Lane | each input edge reaches its output after its law's delay, taken at the VDDL and BOOST state of that edge; a later edge or the clamp cancels an edge still on its way, so pulses shorter than the delay are lost | the fitted laws |
| Below the law | an edge at or below a law's vt sets the output to x | |

Each lane edge follows

    delay = t0 + k / (VDDL - vt)^2

with one law for each edge (rise, fall) and each BOOST state. The law is charge over a square-law current. Most of an edge's time goes to the inv_4 slewing IN through the coupling capacitors and to the coupled device slewing N1, both at a current that grows as the square of the gate overdrive, and the VDDH stages add a fixed t0 (doc/notes/lane-rebuild.md, Where the time of an edge goes). Duty distortion is the difference of the rise and fall laws: at 50 MHz it is (fall - rise) / 20 ns.

The wake path is VDDL, then VALID after its lag, then the release of iso by the sequencer, then each output after its lane's delay. The VALID and BOOST thresholds and the VALID lag are the detector's design taps and a recorded figure, not fits: the CI run of commit 8e487a7 (README, Results) gives VALID rising at 0.369 to 0.468 V, BOOST switching between 0.64 and 0.86 V, and VALID 260 to 300 ns after VDDL at the cold corners. Set the parameters when you need a corner's own figures.

The model leaves out the following, so do not rely on it for them:
- The GA preset window after the offset switches on, in which the lanes miss edges (doc/notes/lane-offset-preset.md).
- The first falling edge after a long hold, which is the worst edge of the delay rows; the laws are fitted to periodic edges.
- Mismatch, and the clamp's own delay of a fraction of a nanosecond.

## Using the model

The laws of a corner are a generated include, gl_bank_model_fit.svh, that the model includes from its module body. Make every corner's file with

    make model

which runs the model bench at each corner with `signoff sim` and leaves build/model/CORNER/gl_bank_model_fit.svh. Then compile with that folder on the include path:

    iverilog -g2012 -I build/model/ss_cold model/gl_bank_model.sv YOUR_BENCH.sv

Without the include the model does not compile, so a simulation cannot run on laws that were never fitted.

## The model bench

`signoff sim signoff/guelift.toml model --corner CORNER` runs `python3 -m model.bench` once for the corner, at the row's VDDL of 0.6 V. The bench lists the lane and the detector in `cell`, so both are the extracted netlists. It:

1. Simulates the lane of model/lane_fit.inc (the lane with its bias and detector, an inv_4 from VDDL on IN, a buf_1 and 20 fF on OUT, as benches/delay.sp has them) in one ngspice run over every point. Each point drives four input edges, 10 ns apart, and times the second rise and the second fall from IN at half VDDL to OUT at half VDDH.
2. Fits each law by relative least squares: for each vt the law is linear in t0 and k, so vt is searched on a grid and refined. vt stays one point spacing below the lowest point, so that the law holds a little below its fit range.
3. Writes the laws as gl_bank_model_fit.svh in the run folder, runs the model in Icarus at 0.6 V (model/gl_bank_model_tb.sv) and times the same edges from its output events.
4. Reads the detector's own BOOST at 0.6 V and takes the lane in that state, as the bank would run it; if the detector holds BOOST low, it runs the lane again with BOOST low. The model takes the state of its own trip.
5. Prints `delay_error_pct`, the signed error (model - lane) / lane of whichever edge is further off, and for information the lane's and the model's rise and fall (`lane_rise_ns`, `model_fall_ns` and so on), each edge's error, the fitted laws and the implied duty distortion.

| Law | VDDL points | Lane's BOOST |
|---|---|---|
| BOOST high | 0.5, 0.55, 0.65, 0.7 V | held high by a buf_1 from VDDH |
| BOOST low | 0.7, 0.8, 0.95, 1.2 V | held low |
| Check | 0.6 V | the detector's state (high at every corner in the runs below) |

The lane's BOOST is set by a buffer rather than taken from the detector, because with the detector's BOOST on the lane and the bias the operating point failed at ss_cold ("Transient op failed, timestep too small", deck run by hand), as benches/duty.sp records. The detector's BOOST output is left unloaded, and the bench reads its state.

The bench fails, with no figure, when ngspice reports an error or a failure, when a raw file is missing, truncated, short of 45 ns or at another VDDL than asked, when VALID falls at a point, when an output edge is missing, when the detector's BOOST sits between the rails, or when Icarus does not compile or run the model. tests/test_model_fit.py, tests/test_model_edges.py and tests/test_model_run.py test the fit, the delay measurement, the comparison and these failures; tests/cases/gl_bank_model_check_tb.sv checks the model's VALID, BOOST, clamp, lost pulses and laws in Icarus.

## Results

From `signoff sim signoff/guelift.toml model --corner CORNER --out /work/run_model/final/CORNER`, on the working tree of commit cc5172b with these files added, extracted lane and detector.

| Corner | VDDH | Lane rise / fall at 0.6 V | Model rise / fall | delay_error_pct | Detector's BOOST at 0.6 V |
|---|---|---|---|---|---|
| tt | 1.2 V | 0.8926 / 0.7551 ns | 0.892 / 0.758 ns | +0.38 | high |
| ss_cold | 1.08 V | 1.0777 / 0.9629 ns | 1.091 / 0.987 ns | +2.50 | high |
| ff_hot | 1.32 V | 0.7293 / 0.9629 ns | 0.733 / 0.963 ns | +0.51 | high |
| sf_cold | 1.08 V | 0.8221 / 0.8148 ns | 0.823 / 0.820 ns | +0.64 | high |
| fs_hot | 1.32 V | 0.9269 / 0.8508 ns | 0.924 / 0.851 ns | -0.32 | high |

The model's delays come out of Icarus at 1 ps resolution. The fitted laws, t0 in ns, k in ns V^2, vt in V, with the rms relative residual at the fit points:

| Corner | Rise, BOOST high | Fall, BOOST high | Rise, BOOST low | Fall, BOOST low |
|---|---|---|---|---|
| tt | 0.126, 0.0686, 0.301 (0.25%) | 0.208, 0.0390, 0.334 (0.01%) | 0.220, 0.0488, 0.411 (0.72%) | 0.247, 0.0202, 0.420 (0.91%) |
| ss_cold | 0.380, 0.0254, 0.411 (0.08%) | 0.357, 0.0175, 0.433 (0.96%) | 0.367, 0.0386, 0.554 (0.57%) | 0.490, 0.0012, 0.600 (3.79%) |
| ff_hot | 0.067, 0.0750, 0.265 (0.44%) | 0.030, 0.1231, 0.237 (0.07%) | 0.163, 0.0485, 0.269 (0.02%) | 0.132, 0.0608, 0.343 (0.65%) |
| sf_cold | 0.212, 0.0548, 0.301 (0.44%) | 0.293, 0.0211, 0.400 (0.05%) | 0.279, 0.0373, 0.496 (0.38%) | 0.349, 0.0042, 0.551 (2.74%) |
| fs_hot | 0.126, 0.0696, 0.305 (0.21%) | 0.170, 0.0575, 0.310 (0.14%) | 0.195, 0.0653, 0.273 (0.07%) | 0.188, 0.0464, 0.343 (0.41%) |

The BOOST-low fall at the cold corners is nearly flat and rises again towards 1.2 V (0.479 ns at 0.95 V and 0.524 ns at 1.2 V at ss_cold), which a falling law cannot follow; its residual is the largest, and no row judges it.

### CPU time

Each corner runs ngspice once with nine points. The five corners took 147.7 CPU-seconds in all (user plus system time of `signoff sim` and its children, from `/usr/bin/time`, two corners at once on a machine shared with other simulations): 32.6 s at tt, 32.0 s at ss_cold, 25.7 s at ff_hot, 29.8 s at sf_cold and 27.6 s at fs_hot. Run one after another by `make model` in a copy of the tree (/work/run_model/maketest), the five took 121.8 CPU-seconds with `make layout` before them. The bench sets `minutes = 3`.

## Planted fault

tests/faults/boost_mirror_diode_narrow.patch draws the BOOST comparator's mirror diode xmbn1 0.2 um wide instead of 2 um. The mirror then sinks about five times the reference side's current from bout1, and BOOST falls at a lower VDDL: in the bench's runs the detector held BOOST low at 0.6 V at ss_cold and sf_cold (high at 0.55 V), and low at 0.7 V at tt. The model, whose trip is 31/49 of VDDH, keeps the BOOST-high law at 0.6 V, so the lane with BOOST low misses it. From a copy of the tree with the patch applied by `patch -p1` and `make layout`, run as above (/work/run_model/faults/patched_out):

| Corner | delay_error_pct, clean | delay_error_pct, with the fault |
|---|---|---|
| tt | +0.38 | +0.38 |
| ss_cold | +2.50 | -87.03 (lane rise 8.43 ns, BOOST low) |
| ff_hot | +0.51 | +0.51 |
| sf_cold | +0.64 | -72.11 (lane rise 2.96 ns, BOOST low) |
| fs_hot | -0.32 | -0.32 |

## Slips tried that the row does not catch

Each was run through the model bench at every corner on a patched copy, with the bench as it stood then (the BOOST-low law then fitted at 0.75, 0.9, 1.05 and 1.2 V; the check does not use it).

| Slip | delay_error_pct | Why it passes |
|---|---|---|
| Lane XMgd 3 um wide instead of 0.3 um | -0.39 to +2.18 | slower everywhere, but smoothly in VDDL, so the fit follows it |
| Lane XMip's source on VDDH instead of VDDL | -3.70 to +2.36 | the static path it feeds is off the speed path |
| Detector VALID rise tap on tap30 instead of tap17 | as clean at four corners; at sf_cold VALID was low at 0.5 V and the lane missed its first edge, so the bench failed with no figure | the operating point sits inside VALID's hysteresis and takes VALID high; a crash is no catch |
| Detector divider unit xru13 ten times long | as clean | layout/gl_detector.py draws every unit 14.7 um long, so the extracted detector is unchanged |

Three more lane slips could not be drawn by layout/gl_lane.py (XMsw's gate on offn, XMsa 5 um long, XMe5's gate on VDDL), and a VALID tap on tap27 has no track in layout/gl_detector.py. Two other BOOST slips are caught: the reference follower xmbf2 on tap17 (-34.0 at tt, -87.0 at ss_cold, +20.2 at ff_hot, -72.1 at sf_cold; fs_hot passes at +11.5) and the bleed xmbk's gate on tap02 (sf_cold only, -72.1).

## Failures met and fixes

| Failure | Cause | Fix |
|---|---|---|
| The model's outputs were x until the first release | a lane's process runs only on a change of its input or the enable, and neither changes at time 0 | the model clamps every output low at start; the check bench caught it |
| Below 0.5 V the lane misses edges | at ss_cold and sf_cold, 0.45 V is too low for the lane's edges in 10 ns | the fit starts at 0.5 V |
| A fitted BOOST-low fall law at ss_cold had vt at 0.74 V with a k near zero, so the model would give x between the trip and 0.74 V | delays that do not fall with VDDL let vt sit just under the lowest point | vt stays one point spacing below the lowest point, and the BOOST-low points start at 0.7 V |
| A failed transient would leave the previous point's plot for `write` | ngspice goes on after a failed `tran` in a control loop | the bench fails on any error or failure line and checks each raw file's VDDL and length |
| "unknown subckt gl_detector" in a deck run by hand | a `//` in an include path | the bench writes paths as they come, with single slashes |
| 3.8 CPU-minutes for the five corners with the default solver | the matrix factorisation took 1.5 s of a point's 3.5 s at tt | KLU, which gave the same delays within 0.5% and warns of a singular matrix before gmin stepping finds the first operating point; the sources change by `alter`, since `alterparam` re-parses the netlist (0.65 s a point) |
| The operating point failed at ss_cold with the detector's BOOST on the lane | as benches/duty.sp records | the lane's BOOST is set by a buffer, and the detector's state is read instead |
