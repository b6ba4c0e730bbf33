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
## Results

Unless a paragraph says otherwise, every figure below comes from one run of `.ci/run` on a clean clone of commit 4cd4b5e, on 2026-12-20, which took 2163 s (36 minutes) on 8 cores. Every circuit was simulated as a schematic with junction areas and wire estimates; no layout has been drawn or extracted yet. The last line of that run was SIGNOFF OPEN: every row that failed is on the pending list.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ | 10% of VDDH | 0.0018% | tt, VDDL 1.2 V | met |
| function | 10% of VDDH | 100.5% | sf_cold, VDDH 1.08 V, VDDL 0.5 V | missed (also at ss_cold) |
| stress_peak | 1.45 V | 1.638 V | sf_cold, VDDH 1.32 V | missed; ss_cold gave no value (see below) |
| stress_sustained | 1 ns | 947 ns | tt, VDDH 1.32 V | missed; ss_cold gave no value (see below) |
| delay_rise | 5 ns | 7.68 ns at tt, 17.6 ns at sf_cold | VDDL 0.5 V, 12 samples | missed; no edge at ss_cold |
| delay_fall | 5 ns | 8.11 ns at tt, 14.6 ns at sf_cold | VDDL 0.5 V, 12 samples | missed; no edge at ss_cold |
| duty_distortion | 5 points | -2.86 points | sf_cold, VDDL 0.6 V | met |
| lane_static_high | 50 nA | 19.3 nA | ff_hot, VDDL 0.5 V | met |
| lane_static_low | 50 nA | 18.5 nA | ff_hot, VDDL 0.5 V | met |
| macro_static | 2 uA | 1.26 uA | tt, VDDL 0.5 V | met |
| isolation_off | 10% of VDDH | 0.087% | fs_hot | met |
| isolation_ramp | 10% of VDDH | 1.53% | ff_hot, 100 ns ramp to 1.2 V | met |
| wake_time | 500 ns | 779 ns | ss_cold, 10 us ramp to 0.6 V | missed (also sf_cold); ff_hot 10 us ramp to 0.6 V gave no value |
| valid_rise | 0.5 V | 0.465 V | ff_hot, VDDH 1.32 V, 16 samples | met |
| valid_fall | 0.3 V | 0.331 V | ss_cold, VDDH 1.08 V, 16 samples | met |
| detector_startup | 10 us | 0 us | every corner, VDDL 0 and 1.2 V | met |
| sequencer_bench | 0 failures | 0 | Icarus | met |
| sequencer_reset | 0 unknown outputs | 0 | Icarus | met |
| model_delay, sequencer_setup, sequencer_hold, sequencer_route | | | | not built yet |

The stress runs at ss_cold stopped in the operating point in that run. The stress bench now raises VDDH from 0 V before the VDDL sweep (doc/notes/stress-operating-point.md). The stress bench alone at ss_cold and VDDH 1.32 V then gave 1.645 V and 962 ns, and at VDDH 1.08 V, with the first part of that fix, 1.4645 V and 372 ns. The whole of CI has not been run again since.

The lane delays at VDDL 0.5 V, over 12 mismatch samples at each VDDH end, with BOOST high and, for comparison, low:

| Corner | VDDH | Rise, boosted | Fall, boosted | Rise, BOOST low | Fall, BOOST low | boost_mv |
|---|---|---|---|---|---|---|
| tt | 1.08 V | 6.13 to 7.48 ns | 5.96 to 7.44 ns | 6.15 to 7.96 ns | 6.07 to 7.25 ns | 22 to 168 |
| tt | 1.32 V | 6.49 to 7.68 ns | 6.50 to 8.11 ns | 6.47 to 8.39 ns | 6.74 to 8.80 ns | 107 to 160 |
| ss_cold | both | no edge | no edge | no edge | no edge | |
| sf_cold | 1.08 V | 11.0 to 16.8 ns | 8.8 to 14.3 ns | 12.5 to 18.4 ns | 11.5 to 15.6 ns | 4 to 142 |
| sf_cold | 1.32 V | 12.2 to 17.6 ns | 10.5 to 14.6 ns | no edge | no edge | 100 to 110 |
| ff_hot | 1.08 V | 2.06 to 2.24 ns | 1.64 to 1.94 ns | 2.02 to 2.25 ns | 1.70 to 1.90 ns | 134 to 151 |
| ff_hot | 1.32 V | 1.97 to 2.14 ns | 1.68 to 2.01 ns | 1.93 to 2.16 ns | 1.74 to 2.00 ns | 125 to 154 |
| fs_hot | 1.08 V | 4.07 to 4.45 ns | 4.19 to 4.79 ns | 3.97 to 4.42 ns | 4.14 to 4.60 ns | 135 to 165 |
| fs_hot | 1.32 V | 4.01 to 4.38 ns | 4.36 to 5.01 ns | 3.88 to 4.36 ns | 4.30 to 4.81 ns | 116 to 160 |

At sf_cold one sample at each VDDH end gave no falling edge, and at VDDH 1.32 V the lanes with BOOST low did not switch. The kick buys little at tt and the hot corners, because it starts only after the boosted gate has charged, by which time the latch has mostly flipped (doc/notes/lane-slow-corner.md).

The detector's thresholds over the five corners, both VDDH ends and 16 mismatch samples were 0.361 to 0.465 V for VALID rising, 0.331 to 0.438 V for VALID falling, 0.660 to 0.863 V for BOOST falling as VDDL rises, and 0.650 to 0.847 V for BOOST rising again.

The detector has since been repaired and drawn, and its rows now simulate the extracted layout. Its figures from hand runs on the schematic and on the extraction, with DRC, LVS and its area, are in doc/notes/detector-layout.md, and the crossed corners are in doc/notes/detector-crossed-corners.md. The CI table above predates both.

## Blocks

| Block | File | Ports | Domain |
|---|---|---|---|
| gl_lane | ip/gl_lane.sp | IN EN VALID BOOST OUT VDDL VDDH VSS PBL VX VGP VCASP | both |
| gl_bias | ip/gl_bias.sp | PBL VX VGP VDDH VSS NBIAS | VDDH, one per macro |
| gl_detector | ip/gl_detector.sp | VDDL VALID BOOST VDDH VSS PBIAS NBIAS VCASP | VDDH, senses VDDL |
| gl_bank | ip/gl_bank.sp | IN0..IN7 ISO OUT0..OUT7 VALID VDDL VDDH VSS | top: eight lanes, the detector, the bias and the EN gate |
| gl_sequencer | rtl/gl_sequencer.sv | clk rst_n sleep_req valid iso sleep_ack ready | VDDH logic |
| gl_sequencer_cosim | ip/gl_sequencer_cosim.sp | CLK RST_N SLEEP_REQ VALID ISO SLEEP_ACK READY VDDH VSS | the sequencer inside ngspice through d_cosim |

Each lane couples IN through a cap_cmim into GA, the gate of the pull-down on the latch node N1, and through another into GP, the gate of the pull-up on N1. GA rests one diode drop above IN, set by a few nA from the bias through a diode-connected NMOS to IN, so it sits just under the NMOS threshold with the input low and above VDDL with the input high. GP rests just under the PMOS threshold, at the level of a replica in gl_bias, through a source of a few nA and a follower to IN, and a diode from the rest line catches GP when a 1.2 V edge throws it far down. The pull-up has a cascode whose gate is the detector's VCASP tap (10/49 of VDDH), because GP rises about 0.7 V above its rest after a rising edge at VDDL 1.2 V. N2 is a VDDH inverter of N1, and OUT is IN AND EN, taken from N1 through N2, a NAND2 with EN and an inverter. A limited keeper holds N1 high, and a slow static path enabled by one small VDDL inverter pulls N1 high for a steady low input. While EN is low, a footer cuts the pull-down and a VDDH device sets N1 high, so no lane node is driven from two sides. GA's offset is on while BOOST and VALID are high; above the BOOST trip, or while VDDL is not valid, GA is held at IN instead. doc/notes/lane-rebuild.md gives the versions tried and where the time of an edge goes.

The detector compares VDDL with taps of an rhigh divider of 49 equal units from VDDH: VALID at 17/49 or 16/49 of VDDH, switched by VALID for hysteresis, and BOOST at 31/49 (0.633 VDDH) with a small steered-current hysteresis. The BOOST comparator reads its tap through an RC filter of about 1 us, and a bleed holds BOOST low while the bias is off. PBIAS and NBIAS bring out the reference's bias lines. gl_bias mirrors NBIAS into the lanes' source line PBL and into the replica that sets VGP and VX. VCASP (tap 10/49) is the lanes' cascode gate voltage, with about 1 pF split between VDDH and VSS in the tap's own ratio.

## Sequencer

The sequencer runs from a 50 MHz clock in VDDH. Reset puts it in the isolated state. VALID passes a two-flop synchroniser, and after eight clocks of valid with no sleep request, iso falls and ready rises.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 50 MHz bench clock |
| rst_n | in | asynchronous reset, low active |
| sleep_req | in | a level, synchronous to clk, held high from the sleep request until the domain is wanted back |
| valid | in | the detector's VALID, asynchronous |
| iso | out | isolation, high at reset, raised on the clock after sleep_req or the loss of valid |
| sleep_ack | out | follows sleep_req one clock after iso is high |
| ready | out | high while the lanes are released |

Hold sleep_req high until you want the domain back. A controller that drops sleep_req while VDDL is being removed would have iso released into a collapsing domain, because VALID stays high while VDDL decays.

## Build and test

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, Icarus Verilog, Verilator 5 with a C++ compiler (the bank benches run the sequencer as a Verilator library), Python 3.11 with NumPy and pytest, and the sign-off command `signoff`, which the project uses and does not contain. The test command is:

```
make ci
```

It builds the sequencer for d_cosim and the bench patterns, runs the measurement tests and the sequencer's Icarus benches, then runs `signoff run` whole on each configuration in signoff/. `.ci/run` installs pytest, runs `make ci` and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

There are two configurations. signoff/guelift.toml includes the locked limits and holds their benches. signoff/guelift_project.toml holds the project's own rows, which the locked limits do not cover: the VDDL current of isolated lanes (iso_current), the outputs' response to a VDDL collapse (collapse) and the pattern just above the BOOST trip (pattern_trip).

While you design, run one bench at one corner, for example `signoff sim signoff/guelift.toml delay --corner tt`.

| Folder | Contents |
|---|---|
| ip/ | the circuits, one block a file |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | the ngspice decks, and the generator of the pattern sources |
| measure/ | the measurements that the benches' post commands run |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the sequencer |
| doc/ | the design review, the measurement guide and the design notes |

## Open items

Every limit not yet met, and every part of the specification not yet built, is listed in signoff/pending with its reason. CI prints the list at the end of each run.
