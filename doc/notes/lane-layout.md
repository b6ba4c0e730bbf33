# Lane layout

This drawing is of the lane's schematic at commit d444731. The schematic has changed since (a rest line VGP and its diode XMgd, one long offset source in place of five, limited keeper and static pull-up, the footer and the static stack reordered), so its script, layout/gl_lane.py, was removed after commit 892376e (read it there), the lane has no layout key in signoff/guelift.toml, and signoff/gl_lane.toml is not in the project. The figures below stand for that earlier drawing. What they taught is in the schematic: its wire estimates on GA, GP, N1 and IN are now the extracted ones.

One lane was drawn by a KLayout script, layout/gl_lane.py, which placed the kit's PCells (library SG13_dev) and wires them for this block alone. The script reads every device's size and nets from ip/gl_lane.sp, so a change of size on the schematic needs no edit of the script. The tables at the top of the script only say where each device goes and how the channel tracks are shared. The top cell is gl_lane, and the GDS goes to build/gds/gl_lane.gds, which is never committed.

The drawing was checked with a configuration of kind analog, gl_lane.toml, that judged DRC, LVS and one figure of the extracted lane (its falling delay at tt) with the detector as a schematic, and the macro's benches were run on the extraction by hand through a layout key for gl_lane. Neither is in the project while the drawing lags the schematic. The picture doc/gl_lane.png was drawn from that GDS by `klayout -zz -rd cells=gl_lane -r layout/picture.py`.

![Lane layout](../gl_lane.png)

## Floor plan

The lane is a row cell of 71.2 by 28.6 um. VSS runs along the bottom edge and VDDH along the top edge on 0.8 um Metal1 rails across the whole width, so that eight lanes placed side by side join their rails. Between the two device rows lies a channel of 14 Metal3 tracks at a 0.9 um pitch. Every pin reaches its track by one vertical stub, Metal4 from the bottom row and Metal2 from the top row, and nets whose spans do not overlap share a track.

| Region | Contents |
|---|---|
| Bottom row, left | ptap, XMs1, XMs2, the VDDL well with its ntap and XMip, XMib, a VDDH well with its ntap and XMka |
| Bottom row, middle | XMga, XMda, XMn1 (two fingers), XMi1, XMnf, the output NMOS and the enable decode, with a ptap every few devices |
| Bottom row, right | a VDDH well with the output PMOS XMo3, XMo4 and XMo6 |
| Over the bottom row | XCa (3 by 3 um), its top plate landed on XMda's drain (GA) and its bottom plate on XMda's source (IN) |
| Top row | ntap, the stack of seven 0.15/10 um current sources, XMfp, XMp1, XMpc, the N1 PMOS (XMcl, XMi2, XMkh, XMs5, XMs3), XMs4, the enable decode PMOS, ntap, and one more ntap lifted above the row |
| Over the top row | XCp (4.2 by 4.2 um), its top plate landed on XMp1's gate (GP) and its bottom plate on XMfp's drain (IN) |

The VDDL devices have their own places. XMip sits in its own n-well, tied to VDDL by its own ntap, and XMib stands beside it in the substrate.

## Keeping the coupled nodes light

The drawn lane is much more sensitive to wiring than the schematic's estimates suggested. At tt every fF on GA costs about 14 mV of boost, and sa counts nearly as much as GA, because XMka joins them while the offset is on. These measures keep GA, sa, N1, GP and IN short:

- XMka sits in a VDDH well of its own in the bottom row, beside the other GA devices, so GA never crosses the channel. GA is joined by a Metal2 bar over its own devices and has no track.
- The bottom N1 pins (XMn1 and XMi1) share a Metal2 bar, so that one stub crosses the channel.
- A diffusion strip on GA, GP or N1 runs straight to its pin with no jog, and the gate pad moves over the other strip.
- Each capacitor lands both plates directly on a pin from Metal5, with no stub of its own.
- The current sources are two chains in one stack, so that sa leaves the lowest device straight down above XMka and GP leaves the top device beside XMfp. VDDH rises from the stack to the rail on Metal2.
- The tracks next to GP, N1 and IN are left empty over their spans.

The extracted wiring capacitance, from `signoff extract signoff/gl_lane.toml gl_lane` on the final layout, is still well above the schematic's old estimates:

| Net | Extracted wiring | Of which to IN | Schematic estimate |
|---|---|---|---|
| GA | 3.69 fF | 1.33 fF | 1 fF |
| GP | 4.16 fF | 0.92 fF | 1 fF |
| N1 | 7.20 fF | | 1.5 fF |
| IN | 10.0 fF | | 1 fF |
| sa | 3.2 fF | | none |

## Ports

Each port is labelled on a Metal2 pad (10/25) at the left end of its track, in the top cell, in the subcircuit's port order.

| Port | Use |
|---|---|
| IN | input from an inv_4 in VDDL |
| EN | enable, VALID and not ISO |
| VALID | from the detector |
| BOOST | from the detector |
| OUT | output in VDDH |
| VDDL | supply of XMip and its well |
| VDDH | supply and the top rail |
| VSS | ground, substrate and the bottom rail |
| PBL | gate line of the lane's current sources |
| VX | gate of the GP follower XMfp |
| VCASP | gate of the cascode XMpc |

## Results

DRC and LVS come from `signoff run` on that configuration. The delay, duty and leak figures come from `signoff sim signoff/guelift.toml BENCH --corner CORNER`, nominal (`--samples 0 --at vddl=0.5` for the delay), with the lane and the detector extracted. The schematic figures come from the same commands with `--schematic` on commit d444731, whose lane still carried its wire estimates.

| Check | Result |
|---|---|
| DRC | 0 markers |
| LVS | match |
| gl_lane.area_um2 | 2039.5 um² |
| lane_delay_fall, tt, VDDH 1.2 V, extracted lane, schematic detector | 3.24 ns (rise 3.66 ns), met |

| Figure | Corner | VDDH | Extracted | Schematic |
|---|---|---|---|---|
| delay rise, VDDL 0.5 V | tt | 1.08 V | 3.25 ns | 1.48 ns |
| delay fall, VDDL 0.5 V | tt | 1.08 V | 4.28 ns | 2.76 ns |
| delay rise, VDDL 0.5 V | tt | 1.32 V | 3.86 ns | 1.62 ns |
| delay fall, VDDL 0.5 V | tt | 1.32 V | 3.19 ns | 2.52 ns |
| delay rise, VDDL 0.5 V | ss_cold | 1.08 V | no edge (1006 ns) | 2.81 ns |
| delay fall, VDDL 0.5 V | ss_cold | 1.08 V | no edge (516 ns) | 4.47 ns |
| delay rise, VDDL 0.5 V | ss_cold | 1.32 V | 5.42 ns | 2.94 ns |
| delay fall, VDDL 0.5 V | ss_cold | 1.32 V | 6.98 ns | 4.15 ns |
| boost, VDDL 0.5 V | tt / ss_cold | both | 74 to 78 / 126 to 132 mV | 107 to 110 / 189 to 194 mV |
| input capacitance | tt / ss_cold | both | 19.5 / 14.3 fF | 9.7 to 10.0 / 6.6 fF |
| duty distortion, VDDL 0.6 V | ff_hot | 1.32 V | -2.52 points | 0.12 points |
| static VDDH current, input high | ff_hot | 1.32 V | 43.3 nA (VDDL 0.5 V), 35.4 nA (1.2 V) | 47.5 nA, 39.1 nA |
| static VDDH current, input low | ff_hot | 1.32 V | 35.9 nA (VDDL 0.5 V), 22.0 nA (1.2 V) | 39.0 nA, 22.0 nA |

"No edge" means that the lane missed the 10 ns pulses and only followed after the 500 ns holds, so the figure is the hold's length.

With mismatch (`signoff sim signoff/guelift.toml delay --corner tt` and `--corner ss_cold`, 12 samples at each VDDH end, lane and detector extracted) the lane gives 2.53 to 5.30 ns rising and 3.33 to 4.94 ns falling at tt, VDDH 1.08 V. At ss_cold it works in 5 of 12 samples at VDDH 1.08 V (4.73 to 6.75 ns rising, 5.33 to 8.72 ns falling) and in 6 of 12 at 1.32 V (4.73 to 7.09 ns rising, 4.25 to 6.89 ns falling); the other samples miss the 10 ns pulses. Four runs (two at tt, VDDH 1.32 V, and two at ss_cold, 1.08 V) stopped at the bench's 3-minute limit and gave no figure. With the detector as a schematic (signoff/gl_lane.toml, ss_cold, VDDH 1.08 V) the same lane gives 5.62 ns rising and 7.79 ns falling. It sits at the edge of working there.

The extracted lane misses the 5 ns delay limit at ss_cold and is slower than the schematic at tt. Mismatch runs, the other corners and the bank benches (pattern, stress, wake, isolation) with eight extracted lanes have not been run on this layout.

## Design failures

Each entry gives what failed, the cause and the fix. Figures are nominal runs of the delay bench at tt, VDDH 1.2 V, through `signoff sim signoff/gl_lane.toml delay --corner tt` on the extracted lane, unless the entry says otherwise.

| Layout | Failure | Cause | Fix | Rise / fall |
|---|---|---|---|---|
| First drawing, every net on a channel track at 0.65 um pitch, capacitors with stubs to the channel | The lane missed its edges: 53 ns rising, 553 ns falling, 55 mV of boost | Wiring of 7.3 fF on GA, 16.6 fF on N1 and 13.6 fF on IN against estimates of 1 to 1.5 fF, mostly from neighbouring Metal3 tracks (0.2 fF/um at 0.26 um spacing) | Hand runs of the extracted deck without wiring capacitors gave 1.0 / 1.5 ns, so the wiring was the whole cause; the rows below cut it | 53.3 / 552.7 ns |
| XMka beside the GA devices, capacitors landed on pins, straight strips, empty tracks beside the sensitive nets | Rise still slow | GA 4.8 fF and N1 8.2 fF | GA on a Metal2 bar with no track | 6.05 / 2.62 ns, then 5.21 / 2.87 ns |
| Lifted tap in place of the mid-row tap, narrower well gaps | Rise still slow | N1 spread over 19 um and crossed twice | 0.9 um track pitch, the bottom N1 pins on one bar | 4.88 / 2.92 ns, then 4.24 / 2.90 ns |
| Stack with sa at its top device | Rise still slow | sa (5.3 fF) loads GA through XMka; a hand run without it gave 2.90 ns rising | Stack reversed, then split into two chains so that sa and GP both leave on the side of their devices (, ) | 3.91 / 3.15 ns, then 3.73 / 3.28 ns |
| VDDL inverter at the left end | Lane on the edge of working at ss_cold, VDDH 1.08 V | IN spread over 21 um | XMip and XMib moved beside the coupled devices | 3.66 / 3.24 ns; ss_cold 5.62 / 7.79 ns |

At ss_cold, VDDH 1.08 V, hand runs of the final extracted deck show how little margin is left. Without any wiring capacitance the lane gives 2.03 ns rising and 2.91 ns falling with 228 mV of boost. Removing the wiring of GA, sa, N1, IN or GP alone gives 4.6 to 5.3 ns rising and 5.5 to 8.4 ns falling. A layout alone will not bring the lane under 5 ns there; the lane needs more boost margin in the schematic.

Smaller failures on the way:

- Two capacitor drops on TopMetal1 came 1.635 um apart, under the 1.64 um of TM1.b. Landing each capacitor on its own row removed the case.
- Capacitor stubs to the channel found no free place among the bottom row's stubs. The capacitors now land both plates on pins.
- Moving the mid-row tap out of the top row broke LU.a (P+ more than 20 um from a tie). The tap now sits above the row, tied to the rail alone.
- A well gap of 0 broke NW.f (NWell to a substrate tie, 0.24 um). The gap is 0.3 um.
- The PMOS PCell draws its poly and its Metal1 strips twice, which the script first read as two fingers. It now drops the copies.
- KLayout turns `sys.exit("text")` into exit status 0 and prints nothing, so a failing script looked successful. The script stops through `fail()`, which prints the reason and exits with 1.
