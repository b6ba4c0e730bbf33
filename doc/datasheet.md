# Guelift datasheet

Guelift is an eight-lane up-level shifter for IHP SG13G2. It carries logic signals from a power-gated domain, VDDL (0.5 to 1.2 V), into an always-on domain, VDDH (1.08 to 1.32 V), and holds every output low while VDDL is off or not yet valid. Each input edge is coupled through cap_cmim capacitors into the gates of a VDDH latch's pull-down and pull-up, which rest just under their thresholds, so a 0.5 V input switches the latch with no VDDL gate in between. A detector on VDDL and a wake and sleep sequencer in VDDH release the lanes' isolation clamps.

Every figure in this datasheet comes from a run named beside it. "Extracted" means that the lane and the detector were simulated from their drawn layouts; the kit's standard cells in the benches and the bank's top-level glue (gl_bank, gl_bias) are simulated from their netlists. The sign-off rows, their limits and their status are in the README's Results section, which gives the same run. Figures that miss a limit are listed at the end.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| IN0 to IN7 | in | VDDL | lane inputs; drive each from an sg13g2_inv_4 in VDDL (see Input drive) |
| OUT0 to OUT7 | out | VDDH | lane outputs, IN AND enable; low while isolated or while VDDL is not valid |
| ISO | in | VDDH | isolation, high to clamp every output low; from the sequencer's iso |
| VALID | out | VDDH | high while VDDL is above its valid threshold; to the sequencer's valid |
| VDDL | supply | | the power-gated low supply, 0 to 1.2 V |
| VDDH | supply | | the always-on high supply, 1.08 to 1.32 V |
| VSS | ground | | common ground |

The sequencer (rtl/gl_sequencer.sv) is a separate SystemVerilog block in VDDH. Its ports are in the README's Sequencer section.

## Operating conditions

| Condition | Minimum | Maximum | Unit |
|---|---|---|---|
| VDDL, lanes working | 0.5 | 1.2 | V |
| VDDH | 1.08 | 1.32 | V |
| Temperature | -20 | 85 | C |
| Input signal rate | | 50 | MHz, 10 ns shortest pulse |
| Clock of the sequencer | | 50 | MHz |

## Input drive

Drive each IN from an sg13g2_inv_4 powered from VDDL, with a sharp edge at its input and no added wire. Each lane loads that inverter with 12.3 to 17.6 fF over every corner and sample (15.1 to 15.7 fF at tt; the delay bench's input_ff, extracted lane, in the run under Sources), most of it the two coupling capacitors; the plan's target was 6 fF. A weaker driver makes the falling delay miss 5 ns at sf_cold (README, Input drive). Hold the inputs steady while VDDL falls through the BOOST trip, and until the lanes have their offset back.

## Timing

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Unit |
|---|---|---|---|---|---|---|
| Rising delay, VDDL 0.5 V, worst of 12 samples at each VDDH end | 2.37 | 4.15 | 1.61 | 1.95 | 2.30 | ns |
| Falling delay, same | 2.77 | 5.45 | 3.20 | 3.23 | 3.71 | ns |
| Wake time, VDDL crossing 0.5 V to every output following, 100 ns ramps | 399 | 540 | 279 | 540 | 279 | ns |

The delays run from IN at half VDDL to OUT at half VDDH, into a buf_1 and 20 fF of wire, and the worst edge is the first after a 500 ns hold or the first of a 10 ns pulse train (delay bench, extracted). The duty-cycle distortion of a 50 MHz clock at VDDL 0.6 V is 0.97 points at worst (ff_hot; -0.89 to 0.97 over the corners) (duty bench, extracted). With 10 us ramps the outputs already follow when VDDL crosses 0.5 V.

![Lane delay against VDDL](delay_vddl.png)

The plot gives the delay of periodic edges (10 ns apart) against VDDL at each corner, as the model bench measured it on the extracted lane (dots), with the laws fitted to those points (lines): solid with BOOST high, below the BOOST trip, and dashed with BOOST low, above it. Edges after long holds are slower than these; the table above gives them at 0.5 V. The run is named under Sources. `python3 doc/plot_delay.py RUNS doc/delay_vddl.png` draws it from the model runs of a signoff run, and needs matplotlib.

## Isolation, wake and brown-out

| Figure | Value | Where | Source |
|---|---|---|---|
| VALID rises at VDDL | 0.369 to 0.468 V | every corner and sample | detector bench |
| VALID falls at VDDL | 0.323 to 0.432 V | every corner and sample | detector bench |
| BOOST trip, VDDL | 0.64 to 0.86 V | over the corners | detector bench |
| Largest output excursion with VDDL off | 0.00068% of VDDH | ff_hot | iso_off |
| Outputs low after VDDL collapses from 1.2 V to 0 in 10 ns, from VDDL at 0.3 V | 2.61 ns at worst | ss_cold | collapse |
| Detector start-up, VDDH at 90% to a correct and steady VALID | 6.67 us at worst | ss_cold, VDDL 1.2 V | startup |

The sequencer holds iso high from reset, which it releases on the second clock after rst_n rises. It releases iso WAKE_CYCLES = 8 clocks after it sees VALID through its two-flop synchroniser, and raises it again on the clock after sleep_req rises or VALID falls. Hold sleep_req high until you want the domain back (README, Sequencer). After a collapse of VDDL the outputs fall by the detector's path alone, with no help from the sequencer.

## Static current

| Figure | Value | Where | Source |
|---|---|---|---|
| Lane VDDH current, input high | 42.4 nA | ff_hot, 85 C, VDDH 1.32 V | leak_lane |
| Lane VDDH current, input low | 42.1 nA | ff_hot | leak_lane |
| Macro VDDH current, VDDL on, inputs steady | 1.42 uA | tt | leak_macro |
| VDDL current per isolated lane | 0.66 nA | ff_hot | iso_current |

## Area

| Block | Size | Area | Source |
|---|---|---|---|
| gl_lane, drawn | 69.2 by 19.8 um | 1,372.5 um2 | signoff's area figure of build/gds/gl_lane.gds |
| gl_detector with gl_bias, drawn | | 23,859 um2 | signoff's area figure of build/gds/gl_detector.gds |
| Eight lanes and the detector | | 34,839 um2 | sum of the above |
| gl_sequencer, routed | 100 by 100 um die | 725.8 um2 of cells (37 cells, 10 flops) | seq_flow, 6_report.json |

The bank's glue (the EN gate and the BOOST delay stage of gl_bank) is not drawn, so the macro as a whole has no layout yet; the area above is the sum of its drawn blocks. The sequencer's die is set by the flow's power ring, which needs a 20 um margin; placed with other VDDH logic, it takes about its cells' area.

![gl_lane layout](gl_lane.png)

![gl_detector layout](gl_detector.png)

## Limits not met

These figures miss the specification in the run under Sources; signoff/pending gives each with its cause.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| delay_fall | 5 ns | 5.45 ns at ss_cold, VDDH 1.08 V (3.71 ns or less at the other corners) | ss_cold, 12 samples, out of reach on this lane |
| bank_delay_fall, bank_delay_rise, bank_delay_levels (project rows) | 5 ns, 5 ns, 10% | 25.5 ns, 23.3 ns and 100% where one lane loses the first pulse after a 1 us low hold; 6.04 ns fall otherwise | ss_cold, VDDH 1.08 V, samples 7 and 11 |
| stress_peak | 1.45 V | 1.491 V | every corner at VDDH 1.32 V |
| stress_sustained | 1 ns | 67.2 ns | ss_cold, VDDH 1.32 V |
| isolation_ramp, isolation_ramp_mismatch | 10% of VDDH | 100.69%, 100.88% | ss_cold, 10 us ramp to 0.5 V |
| wake_time | 500 ns | 540 ns | ss_cold and sf_cold, 100 ns ramps |

## Sources

| Figures | Run | Netlist |
|---|---|---|
| Timing, input capacitance, isolation, static current, detector, the unmet rows | `.ci/run` on a clean clone of commit 875fc35, 2026-12-22 (README, Results); the run of d821453 gave the same figures | lane and detector extracted |
| Delay against VDDL (plot) | the model bench's runs of that same CI run, drawn by doc/plot_delay.py | lane and detector extracted |
| Sequencer area | `signoff sim signoff/guelift.toml seq_flow` on the working tree of commit 875fc35 with the reset synchroniser, the sequencer of commit d821453 | routed with the stock OpenROAD flow |
| Lane and detector area | signoff's area figures of the drawn cells | drawn |
