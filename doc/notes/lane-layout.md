# Lane layout

One lane is drawn by a KLayout script, layout/gl_lane.py, which places the kit's PCells (library SG13_dev) and wires them for this block alone. The script reads every device's size and nets from ip/gl_lane.sp, so a change of size on the schematic needs no edit of the script; its tables only say where each device stands and which channel level each net takes. The top cell is gl_lane, and the GDS goes to build/gds/gl_lane.gds, which is never committed.

The script stops with the reason and status 1 when a device of the schematic has no place, two neighbours overlap, a pin finds no track, or two nets come closer than the metal spacing. It also prints its progress and, with `GL_LANE_SPANS=1` in the environment, every track with its span.

signoff/gl_lane.toml judges the drawn lane alone: DRC, LVS, extraction and its falling delay at tt (lane_delay_fall). LVS compares against build/lvs/gl_lane.sp, the subcircuit without its wire estimates (XWga to XWin), because LVS cannot match ideal capacitors; `make layout` writes that file. The lane has no layout key in signoff/guelift.toml yet, so the macro's rows still simulate the schematic with its estimates.

To build the lane and check it, run:

```
make layout
signoff run signoff/gl_lane.toml
```

To redraw the picture after a change, run `klayout -zz -rd cells=gl_lane -r layout/picture.py`.

![Lane layout](../gl_lane.png)

## Floor plan

The lane is a row cell of 61.3 by 19.2 um (1180 um²), with VSS along the bottom and VDDH along the top on 0.8 um Metal1 rails across the whole width, so that eight lanes placed side by side join their rails. Devices stand in rows with their gates vertical. Between the rows run channels of horizontal Metal2 tracks at a 0.6 um pitch. Every pin reaches its track by a vertical Metal1 stub, or by a Metal3 stub where the track lies beyond the next row. Metal3 risers join the tracks of one net in two channels.

| Region, bottom up | Contents |
|---|---|
| VSS rail | Metal1, 0.8 um |
| Strip | XMsa (0.15/50 um) in its own VDDH well, its drain at the right under XMda; ntaps on a Metal2 VDDH line below it |
| Channel below the NMOS row | offn, EN and enb, the long static lines; GA, PBL and inb on the level next to the row |
| NMOS row | enable decode, output stage, N2 inverter, footer, XMn1, XMga and XMda, XMib with XMip in a VDDL well, static path (XMs2, XMs1) |
| Middle channel | N2 with the pads of OUT, VX, VGP, BOOST, VALID and enb; outb; N1 next to the PMOS row |
| PMOS row | enable decode, XMs3 and XMs4, output stage, XMcl, N2 inverter, XMkh, XMs5, XMpc, XMp1, XMgd and XMfp |
| Channel above the PMOS row | GP, alone over its span; PBL, kl, pl and VCASP pads |
| Line 1 | XMsp (0.15/20 um), its drain at the right above XMgd |
| Channel between the lines | VDDH, VSS and hold |
| Line 2 | XMkl (0.15/4 um) above XMkh and XMpl (0.15/8 um) above XMs5 |
| VDDH rail | Metal1, 0.8 um, with ntaps under it |
| Capacitors | XCa over XMn1, its plate above its landing on GA's track; XCp beside it over XMp1, XMgd and XMfp, its plate below its landing on GP's track; the two Metal5 bottom plates touch and are IN |

The VDDL well holds XMip and its tie, 1.8 um from every VDDH well. XMs3 stands in the PMOS row beside the output stage rather than on a line, because its gate is outb: there its contact needs no riser.

## Keeping the coupled nodes light

- Each capacitor's top plate leaves on TopMetal1 to a TopVia1 and a stack straight down onto its gate's track, 1.45 um from the MIM edge. The bottom plates touch, so IN needs no trunk, and every IN pin (XMda and XMga sources, XMfp's drain, the joined gates of XMib and XMip) has its own stack up into the plate.
- XMsa's drain rises straight into the GA track. GA's devices stand together, and XMda's gate contact sits on its own drain strip. XMsp's drain drops straight into the GP track, the next level above the PMOS row, and XMgd stands between XMp1 and XMfp. GP's track runs 3.5 um, from XMp1's gate to the landing, which stands where XCp's plate clears XCa's.
- Only N1, N2, outb and short pads cross between the device rows, on three levels. N1 takes the level next to the PMOS row, and no track beside it overlaps its span. The long static lines (EN, enb, offn, hold) run below the NMOS row and between the lines, and their PMOS pins reach them on Metal3.
- No Metal3 column runs under the plates: each adds about 0.25 fF to IN. XMcl, XMs4 and offn's stub to XMga are placed for that reason.
- Devices with one gate net stand in columns (the decode, the output stage, the N2 inverter), so that their NMOS and PMOS stubs meet instead of crossing.
- XMkl and XMpl stand directly above the strips they feed, which keeps kl and pl under 1 fF.

## Wiring

The extracted wiring capacitance of each net comes from build/signoff/gl_lane/netlists/gl_lane.spice, written by `signoff run signoff/gl_lane.toml` on commit 7aa25f4. It is the sum of every capacitor of the net that is not a device terminal, coupling to other nets included. The earlier figures are from the first drawing of an older schematic (commit 892376e).

| Net | Target | This drawing | Of which to IN | Earlier drawing |
|---|---|---|---|---|
| GA | 2 fF | 2.85 fF | 0.62 fF | 3.69 fF |
| GP | 2 fF | 2.69 fF | 0.64 fF | 4.16 fF |
| N1 | 3 fF | 3.02 fF | | 7.20 fF |
| IN | 4 fF | 3.84 fF | | 10.0 fF |
| N2 | 1.5 fF | 2.75 fF | | |
| outb | 1.5 fF | 4.65 fF | | |

The whole lane carries 72.9 fF of wiring (gl_lane.wiring_fF), against 118 fF in the earlier drawing. The extraction counts the top plate of each capacitor as wiring: on the drawing of commit f01a90d, with its landing cut in a copy of the extracted GDS, XCp's top plate alone carried 1.0 fF (0.39 fF to VSS, 0.32 fF to IN). By the kit's extraction rules, XMs3's 8 um gate adds about 1 fF to outb from the poly beside its channel.

## Ports

Each port is labelled in the top cell, in the subcircuit's order.

| Port | Label | Use |
|---|---|---|
| IN | Metal5, on the plates | input from an inv_4 in VDDL |
| EN | Metal2, left end of its track | enable, VALID and not ISO |
| VALID | Metal2 | from the detector |
| BOOST | Metal2 | from the detector |
| OUT | Metal2 | output in VDDH |
| VDDL | Metal1, on XMip's tie | supply of XMip and its well |
| VDDH | Metal1, top rail | supply |
| VSS | Metal1, bottom rail | ground and substrate |
| PBL | Metal2 | gate line of XMsa and XMsp |
| VX | Metal2 | gate of the GP follower XMfp |
| VGP | Metal2 | rest line of XMgd |
| VCASP | Metal2 | gate of the cascode XMpc |

## Results

DRC, LVS and lane_delay_fall come from `signoff run signoff/gl_lane.toml` on commit 7aa25f4 (SIGNOFF PASS). The delays come from `signoff sim signoff/gl_lane.toml delay --corner tt --samples 0` and `--corner ss_cold --samples 0` on the same commit: extracted lane, schematic detector and bias, VDDL 0.5 V, VDDH at the corner's own value.

| Check | Result |
|---|---|
| DRC (kit KLayout decks) | 0 markers |
| LVS | match |
| gl_lane.area_um2 | 1180 um² (61.3 by 19.2 um) |
| lane_delay_fall, tt | 2.19 ns, met |

| Corner | VDDH | Rise | Fall | Boost | Input capacitance |
|---|---|---|---|---|---|
| tt | 1.2 V | 1.56 ns | 2.19 ns | 93 mV | 13.0 fF |
| ss_cold | 1.08 V | 3.01 ns | 5.00 ns | 147 mV | 12.2 fF |

At ss_cold the fall meets 5 ns by 1 ps. On the worst edge N1 crosses half VDDH about 4.2 ns after IN, and N2 and OUT take the rest, so the fall is set by the GP step and the load on N1. The earlier drawing missed its edges there.

How much each net's wiring costs the ss_cold fall was measured by hand runs of the deck that `signoff sim signoff/gl_lane.toml delay --corner ss_cold --samples 0` writes. Each run removed the extracted wiring capacitors of one net, on a drawing between commits b8b4962 and f01a90d that gave 5.42 ns.

| Net | Wiring then | Fall without it | Cost |
|---|---|---|---|
| GP | 2.80 fF | 4.34 ns | 0.39 ns/fF |
| N1 | 3.42 fF | 4.63 ns | 0.23 ns/fF |
| IN | 4.57 fF | 4.59 ns | 0.18 ns/fF |
| GA | 2.71 fF | 5.08 ns | 0.12 ns/fF |
| N2 and outb | 7.6 fF | 4.97 ns | 0.06 ns/fF |

Spend layout effort on GP first, then N1 and IN. N2 and outb are over their targets, but they cost the fall little.

## Changing the schematic

A change of size needs no edit as long as the rows still fit. With XMn1 at 1.4 um, XMp1 at 2 um, XCp at 4.6 um and XMs3 at 9 um, the script first stopped with "XMe2 and XMs4 overlap in the pmos row". Widening the gap before XMo5 in the NMOS table by 1 um then gave a clean DRC and LVS. A new device needs a place in a row and, for a new net, a level in CHANNELS. A new capacitor needs a line in CAPS naming the device whose gate it drives.

## Design failures

The delays are ss_cold falls from `signoff sim signoff/gl_lane.toml delay --corner ss_cold --samples 0` on the extraction of each drawing.

| Drawing | Failure | Cause | Fix | Fall |
|---|---|---|---|---|
| First, capacitors stacked over the rows | LVS refused the schematic | its wire estimates are ideal capacitors | LVS against build/lvs/gl_lane.sp, the subcircuit without them | |
| First | N1 4.6, N2 4.9 and outb 6.4 fF | the stacked plates needed 10.7 um between GA and GP, so 6.8 um between the rows; offn ran beside N2 (0.7 fF) | XCp's plate over the lines; the static lines out of the middle channel | 5.62 ns |
| Commit b8b4962 | IN 4.8 fF | the two plates lay apart, joined by a 5 um trunk | plates side by side, each toward its own row | 5.32 ns |
| After commit b8b4962 | GP 2.8 fF; IN 0.36 fF to inb | offn and hold between the PMOS row and line 1 lengthened XMsp's drain stub; inb's bridge ran 0.25 um from IN's gate bridge | offn and hold between the lines; short strips bridged below the row | 5.42 ns |
| Commit f01a90d | IN 0.36 fF to EN | Metal3 stubs of EN under the plates | XMcl and XMs4 placed off the plates | 5.22 ns |
| Commit cfbaeb3 | N1 and N2 stubs 3.3 um long | four levels in the middle channel | three levels | 5.17 ns |
| Commit a32e97b | GP's track 3.1 um long | XMgd beyond XMfp | XMgd between XMp1 and XMfp, its gate on its drain | 5.13 ns |
| Commit b6f8381 | IN 0.28 fF to offn | offn's stub to XMga ran under XCa's plate | offn from the channel below the NMOS row | 5.11 ns |
| Commit 791748c | GA 0.27 fF to EN | XMcl's EN stub passed GA's landing | XMcl beside the N2 inverter, VCASP above the PMOS row | 5.07 ns |
| Commit 7aa25f4 | | | | 5.00 ns |

Smaller failures on the way:

- The PMOS PCells left 0.09 um gaps in pSD between neighbours (pSD.b). One pSD box now covers each row of PMOS.
- Two stubs of one net landing side by side drew overlapping Via1 (V1.a, V1.b). They now share one via.
- A gate contact placed at the mean of its net's pins fell off the 5 nm grid. Computed places are snapped to the grid.
- NMOS and PMOS stubs at one x crossed each other's levels. Devices with one gate net stand in columns, and a stub that still meets another moves to Metal3.
- The script wrote its GDS before its own check failed, and make then took the old file as built. The GDS is written only after every check, and the Makefile deletes a target whose recipe fails.
- A Metal1 bridge 0.03 um short of a ptap's Metal1 broke M1.b. Tap stubs now start inside the tap.
