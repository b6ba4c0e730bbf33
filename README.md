# Guelift

Guelift is an eight-lane up-level-shifter hard macro on IHP SG13G2. Each lane carries a logic signal from a power-gated domain, VDDL (0.5 to 1.2 V), into the always-on domain, VDDH (1.08 to 1.32 V), over -20 to 85 C, and every output is held low while VDDL is off or ramping. Each input edge reaches the pull-down and the pull-up of the lane's latch node through cap_cmim capacitors, and each of those gates rests just under its threshold, so that a 0.5 V input switches a VDDH latch with no VDDL gate in between. A shared detector watches VDDL, and a SystemVerilog sequencer releases the isolation clamps a fixed number of clock cycles after VDDL is valid.

```
 IN[7:0] (VDDL, each from an inv_4) ──► gl_lane x8 ───────────────────────────────► OUT[7:0] (VDDH)
                     coupling caps ─► GA (pull-down), GP (pull-up) ─► N1 ─► N2, NAND with EN, inverter
                                          ▲ PBL, VX, VGP, VCASP                     ▲ EN
 VDDL ──► gl_detector ── BOOST, NBIAS ──► gl_bias ┘                                 │
            (rhigh       └── VALID ──┬── EN = VALID & ~ISO ─────────────────────────┘
             divider                 └──► gl_sequencer (SV, VDDH, CLK) ── ISO
             from VDDH)                    SLEEP_REQ ──►  ──► SLEEP_ACK, READY
```
## Input drive

Every figure below holds for the input drive of the benches: each IN is driven by an sg13g2_inv_4 powered from VDDL, whose own input switches in 100 ps, with no wire added on IN. Each lane loads that inverter with 12.3 to 17.6 fF over every corner and sample (15.1 to 15.7 fF at tt), the delay bench's input_ff on the extracted lane in the CI run that Results names, most of it the two coupling capacitors. A weaker drive makes the falling delay miss 5 ns at sf_cold: with an sg13g2_inv_1 in place of the inv_4, the delay bench's inv_1 lane falls in over 5 ns in 10 of 12 samples at sf_cold, VDDH 1.08 V, and loses a pulse in three of them (4.15 ns in the best, same run), and an inv_1 ahead of the inv_4 slows the inv_4's edge in the same way, so drive the inv_4 from a sharp edge; wire on IN slows the edge further.

Hold the inputs steady while VDDL falls through the BOOST trip (0.64 to 0.86 V over the corners), and until the lanes have their offset back. At ss_cold the detector raises BOOST several hundred nanoseconds after VDDL passes its trip, because the follower that carries VDDL into its BOOST comparator lags a falling VDDL and the comparator then switches slowly, and until then the lanes run below the trip without GA's offset. On the stress bench's 1 V/us sweep down at ss_cold, VDDH 1.08 V, VDDL passed 0.698 V, the trip that delay_trip finds there, at 10.79 us; the follower's output crossed the comparator's reference 200 ns later, the comparator switched 275 ns after that, and BOOST reached the lanes at 11.34 us, after the bench's 120 ns at VDDL 0.5 V, with VDDL falling through 0.28 V on its way to 0 V. Every lane missed all five 10 ns pulses of that 0.5 V step (`signoff sim signoff/guelift.toml stress --corner ss_cold --at vdd=1.08`, extracted lanes and detector, commit 07dedd5). After BOOST rises, the bias block lifts GA in its preset window, about 300 ns at ss_cold. No bench judges the outputs while VDDL moves.

## Results

Every figure in this section comes from one run of `.ci/run` on a clean clone of commit 8e487a7, on 2026-12-21, with an empty HOME and the locked limits beside it. It ran for 4992 s on 8 cores, printed 641 CPU-minutes (638.0 user, 3.1 system) and exited 2. The lane and the detector are drawn, and every bench simulates their extractions; the kit's standard cells in the benches are simulated from their SPICE netlists, and signoff's own table calls every figure "on the schematic". gl_detector and gl_lane ended SIGNOFF PASS and guelift SIGNOFF OPEN. guelift_project ended SIGNOFF FAIL, because two release runs stopped in the power-up and release_low had no figure from them; that row is now on the pending list with its cause, and every other failed row was on it. A run of `.ci/run` on a clean clone of commit 92ec0de, on 2026-12-22, with the same circuits and benches, gave the same figures in 2405 s and 307.8 CPU-minutes (305.9 user, 1.9 system) and exited 0, with guelift_project SIGNOFF OPEN and release_low on the pending list. A run of `.ci/run` on a clean clone of commit 875fc35, on 2026-12-22, with the same circuits, the model and the sequencer's flow added, release_low read from the bank_delay bench and five benches under KLU, exited 0 after 3717 s and 459.1 CPU-minutes on a slower machine: gl_detector and gl_lane ended SIGNOFF PASS, guelift and guelift_project SIGNOFF OPEN, the planted faults were all caught, release_low had a figure from all 120 runs, and every other figure below was the same.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ | 10% of VDDH | 0.0051% without mismatch (pattern); with mismatch at VDDL 0.5 V, 0.027% or less (bank_delay_levels) | tt, VDDL 1.2 V | met |
| function | 10% of VDDH | 0.0085% without mismatch (pattern); with mismatch, 100% in bank_delay_levels, where one lane of samples 7 and 11 loses the first 10 ns pulse after a 1 us low hold | ss_cold, VDDH 1.08 V, VDDL 1.2 V without mismatch; ss_cold, VDDH 1.08 V, VDDL 0.5 V with mismatch | met without mismatch; missed with mismatch at ss_cold, VDDL 0.5 V |
| stress_peak | 1.45 V | 1.491 V across a lane's XMe1: EN's rising edge at the isolation release couples into enb and lifts it 0.17 V above VDDH; 1.273 V or less at VDDH 1.08 V | tt, VDDH 1.32 V | missed |
| stress_sustained | 1 ns | 67.2 ns, the detector's bin below VSS at the end of the VDDH ramp; 0 ns at VDDH 1.08 V | ss_cold, VDDH 1.32 V | missed |
| delay_rise | 5 ns | 4.15 ns | ss_cold, VDDH 1.32 V, 12 samples at each VDDH end, inv_4 drive | met |
| delay_fall | 5 ns | 5.45 ns at ss_cold, VDDH 1.08 V (4.89 ns at 1.32 V); 3.71 ns or less elsewhere | ss_cold, VDDH 1.08 V, sample 8, inv_4 drive | missed (out of reach at ss_cold) |
| duty_distortion | 5 points | 0.97 points | ff_hot, VDDL 0.6 V | met |
| lane_static_high | 50 nA | 42.44 nA | ff_hot, VDDL 0.5 V | met |
| lane_static_low | 50 nA | 42.11 nA | ff_hot, VDDL 0.5 V | met |
| macro_static | 2 uA | 1.42 uA | tt, VDDL 0.5 V | met |
| isolation_off | 10% of VDDH | 0.00068% | ff_hot | met |
| isolation_ramp | 10% of VDDH | 100.69%; 0.006% or less in every other run | ss_cold, 10 us ramp to 0.5 V | missed |
| wake_time | 500 ns | 540 ns at ss_cold and sf_cold; 399 ns at tt, 279 ns at ff_hot and fs_hot | 100 ns ramp to 1.2 V | missed |
| valid_rise | 0.5 V | 0.468 V | ff_hot, VDDH 1.32 V, sample 2 | met |
| valid_fall | 0.3 V | 0.323 V | ss_cold, VDDH 1.08 V, sample 1 | met |
| detector_startup | 10 us | 6.67 us, with VX's 0.5 pF | ss_cold, VDDL 1.2 V | met |
| sequencer_bench | 0 failures | 0 | Icarus | met |
| sequencer_reset | 0 unknown outputs | 0 | Icarus | met |
| sequencer_setup | 0 ns or more | 15.14 ns | slow corner, 5% derate, routed (seq_flow) | met |
| sequencer_hold | 0 ns or more | 0.118 ns, between the valid synchroniser's flops | fast corner, 5% derate, routed (seq_flow) | met |
| sequencer_route | 0 violations | 0 | routed (seq_flow) | met |
| model_delay | within 15% | +2.50%; -0.32 to +0.64% at the other corners (run of 875fc35) | ss_cold, VDDL 0.6 V (model bench) | met |

The worst delays at VDDL 0.5 V, over 12 samples at each VDDH end, extracted lane, with each IN driven by an inv_4 whose input switches in 100 ps and no wire on IN:

| Corner | delay_rise | delay_fall | wake_time (100 ns ramps) |
|---|---|---|---|
| tt | 2.37 ns | 2.77 ns | 399 ns |
| ss_cold | 4.15 ns | 5.45 ns | 540 ns |
| ff_hot | 1.61 ns | 3.20 ns | 279 ns |
| sf_cold | 1.96 ns | 3.23 ns | 540 ns |
| fs_hot | 2.30 ns | 3.71 ns | 279 ns |

The project's own rows, from the same run (signoff/guelift_project.toml):

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| isolated_vddl_high, isolated_vddl_low | 50 nA a lane | 0.65 nA, 0.66 nA | ff_hot, VDDL 1.2 V | met |
| isolated_vddh_high, isolated_vddh_low | 250 nA a lane | 173.2 nA, 173.2 nA | tt, VDDL 0.5 V | met |
| collapse_response | 100 ns | 2.61 ns | ss_cold | met |
| function_boost_trip | 10% of VDDH | 0.0034% | fs_hot | met |
| delay_boost_trip_rise, delay_boost_trip_fall | 5 ns | 1.87 ns, 0.61 ns | ss_cold | met |
| release_low | 10% of VDDH | 0.0060%, read from the bank_delay runs (run of 875fc35) | ff_hot, VDDH 1.32 V, 12 samples at each VDDH end | met |
| isolation_ramp_mismatch | 10% of VDDH | 100.9%; 0.006% or less in the runs at the other corners and with the ramp to 1.2 V | ss_cold, 10 us ramp to 0.5 V, 2 samples | missed |
| bank_delay_rise | 5 ns | 4.71 ns at ss_cold; 2.72 ns or less elsewhere; 23.3 ns in the two samples that lose a pulse | ss_cold, VDDH 1.32 V, 12 samples at each VDDH end, inv_4 drive | missed at ss_cold, VDDH 1.08 V |
| bank_delay_fall | 5 ns | 6.04 ns at ss_cold, VDDH 1.08 V, 5.58 ns at 1.32 V; 4.31 ns or less elsewhere; 25.5 ns where a pulse is lost | ss_cold | missed at ss_cold (out of reach) |
| bank_delay_levels | 10% of VDDH | 100% in samples 7 and 11; 0.027% or less in every other run | ss_cold, VDDH 1.08 V | missed at ss_cold, VDDH 1.08 V |

VALID rises at 0.369 to 0.468 V and falls at 0.323 to 0.432 V over every corner and sample, and BOOST switches between 0.64 and 0.86 V (0.633 of VDDH, less its hysteresis). The BOOST trip found by delay_trip is 0.698 V at ss_cold and 0.849 V at ff_hot.

The lane's falling delay at ss_cold is out of reach on this lane: doc/notes/lane-rebuild.md gives six recorded attempts and where the time of the edge goes. Eight lanes pulsed together after a 1 us low hold (bank_delay) no longer slow each other through VX; at ss_cold their rows miss for the same cause, and at VDDH 1.08 V one lane in each of two samples loses the first pulse after the hold; at a tight tolerance, the lane of sample 7 loses it when pulsed alone too (doc/notes/bank-switching.md). The isolation ramp and the wake at the cold corners are open: doc/notes/isolation-ramp.md gives the attempts at the first, and the second waits on the detector, which raises VALID 260 to 300 ns after VDDL at the cold corners. The stress pairs are in doc/notes/stress-sources.md. No output leaves low when the isolation is released with every input low (release_low); doc/notes/release-pulse.md gives the pulse that the pull-down's foot tie on N1 caused and its fix, and isolation_ramp_mismatch misses at ss_cold for the cause of isolation_ramp. The lane is 69.2 by 19.8 um (1372.5 um2) and the detector 23,859 um2 (signoff's area figures). Both planted faults were caught: the missing gate contacts by LVS, and the start-up device wired to NBIAS by detector_startup. The sequencer rows come from the CI run of commit d821453, the first with the reset synchroniser, whose other figures were those of the run of 875fc35 (routed layout; doc/notes/sequencer-flow.md); the planted logic fault, a wake count that ends one clock early, was caught by the sequencer bench in both runs. The model_delay figures come from the run of 875fc35, extracted lane and detector, and equal those of doc/notes/model.md; the planted model fault, the BOOST comparator's mirror diode drawn a tenth as wide, moved model_delay to -87% at ss_cold and -72% at sf_cold in the same bench, because the detector then holds BOOST low at VDDL 0.6 V.

doc/notes/bench-run-time.md gives what each bench costs. doc/datasheet.md gives the macro's figures for a user, with its area and the delay against VDDL.

## Blocks

| Block | File | Ports | Domain |
|---|---|---|---|
| gl_lane | ip/gl_lane.sp | IN EN VALID BOOST OUT VDDL VDDH VSS PBL VX VGP VCASP PRE | both |
| gl_bias | ip/gl_bias.sp | PBL VX VGP VDDH VSS NBIAS BOOST VALID PRE | VDDH, one per macro |
| gl_detector | ip/gl_detector.sp | VDDL VALID BOOST VDDH VSS PBIAS NBIAS VCASP | VDDH, senses VDDL |
| gl_bank | ip/gl_bank.sp | IN0..IN7 ISO OUT0..OUT7 VALID VDDL VDDH VSS | top: eight lanes, the detector, the bias and the EN gate |
| gl_sequencer | rtl/gl_sequencer.sv | clk rst_n sleep_req valid iso sleep_ack ready | VDDH logic |
| gl_sequencer_cosim | ip/gl_sequencer_cosim.sp | CLK RST_N SLEEP_REQ VALID ISO SLEEP_ACK READY VDDH VSS | the sequencer inside ngspice through d_cosim |
| gl_bank_model | model/gl_bank_model.sv | real vddl, real vddh, in[7:0], iso, out[7:0], valid | real-number model of gl_bank for chip simulations (doc/notes/model.md) |

Each lane couples IN through a cap_cmim into GA, the gate of the pull-down on the latch node N1, and through another into GP, the gate of the pull-up on N1. GA rests one diode drop above IN, set by a few nA from the bias through a diode-connected NMOS to IN, so it sits just under the NMOS threshold with the input low and above VDDL with the input high. GP rests just under the PMOS threshold, at the level of a replica in gl_bias, through a source of a few nA and a follower to IN, and a diode from the rest line catches GP when a 1.2 V edge throws it far down. The pull-up has a cascode whose gate is the detector's VCASP tap (10/49 of VDDH), because GP rises about 0.7 V above its rest after a rising edge at VDDL 1.2 V. N2 is a VDDH inverter of N1, and OUT is IN AND EN, taken from N1 through N2, a NAND2 with EN and an inverter. A limited keeper holds N1 high, and a slow static path enabled by one small VDDL inverter pulls N1 high for a steady low input. While EN is low, a footer cuts the pull-down, a small device ties the pull-down's foot to VDDH, and a VDDH device sets N1 high, so no lane node is driven from two sides, an isolated lane draws no current from VDDH (doc/notes/isolated-vddh-current.md), and N1 has no path to ground at the release but the pull-downs that the input drives (doc/notes/release-pulse.md). GA's offset is on while BOOST and VALID are high; above the BOOST trip, or while VDDL is not valid, its source is switched off and a transmission gate holds GA at IN, and a small pull-down driven by IN itself keeps the lane fast just above the trip. When the offset is switched on, the bias block pulls PRE low for a timed window, about 300 ns at ss_cold, in which a stronger copy of the offset source lifts GA. doc/notes/lane-rebuild.md gives the versions tried and where the time of an edge goes, and doc/notes/lane-offset-preset.md the offset's cut and preset.

The detector compares VDDL with taps of an rhigh divider of 49 equal units from VDDH: VALID at 17/49 or 16/49 of VDDH, switched by VALID for hysteresis, and BOOST at 31/49 (0.633 VDDH) with a small steered-current hysteresis. The BOOST comparator reads its tap through an RC filter of about 1 us, and a bleed holds BOOST low while the bias is off. PBIAS and NBIAS bring out the reference's bias lines. gl_bias mirrors NBIAS into the lanes' source line PBL and into the replica that sets VGP and VX. Each line carries eleven (PBL) or five (VGP, VX) reference units, and its diodes are as many units wide, so the lines sit at the levels of one unit and settle under the lanes' gate capacitance in a few us (doc/notes/bias-startup.md). VX, the gate line of the lanes' followers, also has 0.5 pF to VSS, because the followers take their gate charge from it as the lanes rise, and GP's return after a rising edge follows VX; eight lanes rising together then move it by about 12 mV rather than 62 mV (bank_delay at fs_hot, VDDH 1.08 V, extracted lanes: the CI run of commit 8e487a7, and commit 96d2445 before the capacitor; doc/notes/bank-switching.md). It also times the lanes' GA preset window (PRE). gl_bank delays BOOST's rise, about 40 ns at ff_hot, on its way to the lanes and the bias block, so that the offset stays off when VDDL collapses (doc/notes/collapse-offset-glitch.md). VCASP (tap 10/49) is the lanes' cascode gate voltage, with about 1 pF split between VDDH and VSS in the tap's own ratio.

## Sequencer

The sequencer runs from a 50 MHz clock in VDDH. Reset puts it in the isolated state at once, and its release reaches the other flip-flops through a two-flop synchroniser, two clocks later. VALID passes a two-flop synchroniser, and after eight clocks of valid with no sleep request, iso falls and ready rises.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 50 MHz bench clock |
| rst_n | in | reset, low active; asserted at once, released on the second clock after rst_n rises |
| sleep_req | in | a level, synchronous to clk, held high from the sleep request until the domain is wanted back |
| valid | in | the detector's VALID, asynchronous |
| iso | out | isolation, high at reset, raised on the clock after sleep_req or the loss of valid |
| sleep_ack | out | follows sleep_req one clock after iso is high |
| ready | out | high while the lanes are released |

Hold sleep_req high until you want the domain back. A controller that drops sleep_req while VDDL is being removed would have iso released into a collapsing domain, because VALID stays high while VDDL decays.

## Build and test

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, Icarus Verilog, Verilator 5 with a C++ compiler (the bank benches run the sequencer as a Verilator library), Python 3.11 with NumPy and pytest, OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) with Yosys and OpenROAD, and the sign-off command `signoff`, which the project uses and does not contain. The test command is:

```
make ci
```

It builds the sequencer for d_cosim, the bench patterns and the layouts of the detector and the lane (KLayout), runs the measurement tests and the sequencer's Icarus benches, then runs `signoff run` whole on each configuration in signoff/. `.ci/run` installs pytest and NumPy, runs `make ci` and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

There are four configurations. signoff/guelift.toml includes the locked limits and holds their benches. signoff/gl_detector.toml judges the drawn detector alone: DRC, LVS and one extracted row. signoff/gl_lane.toml does the same for the drawn lane, whose one row is its falling delay at tt; its LVS compares against ip/gl_lane.sp. doc/notes/lane-layout.md gives the lane's drawing and its extracted figures. Both macro configurations carry the layout keys of the lane and the detector, so every bench simulates their extractions. signoff/guelift_project.toml holds the project's own rows, which the locked limits do not cover: the VDDL and VDDH current of isolated lanes (iso_current), the outputs' response to a VDDL collapse (collapse), the pattern and the delay just above the BOOST trip (pattern_trip, delay_trip), the 10 us ramps of iso_ramp with mismatch, and, from one bench with mismatch (bank_delay), the release of the isolation with every input low and the delays and levels of eight lanes pulsed together after the following 1 us low hold.

While you design, run one bench at one corner, for example `signoff sim signoff/guelift.toml delay --corner tt`. `make model` fits the bank model at every corner and leaves each corner's laws in build/model/CORNER/ (doc/notes/model.md), and `make seq-flow` takes the sequencer through the OpenROAD flow alone (doc/notes/sequencer-flow.md). The datasheet is doc/datasheet.md.

| Folder | Contents |
|---|---|
| ip/ | the circuits, one block a file |
| layout/ | the KLayout scripts that draw the detector and the lane, and the one that draws the pictures of drawn cells |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the bank, and the bench that fits it to the extracted lane at each corner |
| flow/ | the sequencer's OpenROAD flow configuration, its constraints, and the script that runs it and reads its slacks |
| benches/ | the ngspice decks, and the generator of the pattern sources |
| measure/ | the measurements that the benches' post commands run |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the sequencer |
| doc/ | the design review, the measurement guide and the design notes |

## Open items

Every limit not yet met, and every part of the specification not yet built, is listed in signoff/pending with its reason. CI prints the list at the end of each run.
