# Lane layout

One lane is drawn by a KLayout script, layout/gl_lane.py, which places the kit's PCells (library SG13_dev) and wires them for this block alone. The script reads every device's size and nets from ip/gl_lane.sp, so a change of size on the schematic needs no edit of the script; its tables only say where each device stands and which channel level each net takes. The top cell is gl_lane, and the GDS goes to build/gds/gl_lane.gds, which is never committed.

The script stops with the reason and status 1 when a device of the schematic has no place, two neighbours overlap, a pin finds no track, or two nets come closer than the metal spacing. It also prints its progress and, with `GL_LANE_SPANS=1` in the environment, every device's place and every track with its span.

signoff/gl_lane.toml judges the drawn lane alone: DRC, LVS, extraction and its falling delay at tt (lane_delay_fall). LVS compares against ip/gl_lane.sp itself, which no longer carries wire estimates. The lane has no layout key in signoff/guelift.toml yet, so the macro's rows still simulate the schematic, without wiring.

To build the lane and check it, run:

```
make layout
signoff run signoff/gl_lane.toml
```

To redraw the picture after a change, run `klayout -zz -rd cells=gl_lane -r layout/picture.py`.

![Lane layout](../gl_lane.png)

## Floor plan

The lane is a row cell of 69.2 by 19.8 um (1373 um²), with VSS along the bottom and VDDH along the top on 0.8 um Metal1 rails across the whole width, so that eight lanes placed side by side join their rails. Devices stand in rows with their gates vertical. Between the rows run channels of horizontal Metal2 tracks at a 0.6 um pitch. Every pin reaches its track by a vertical Metal1 stub, or by a Metal3 stub where the track lies beyond the next row. Metal3 risers join the tracks of one net in two channels.

| Region, bottom up | Contents |
|---|---|
| VSS rail | Metal1, 0.8 um |
| Strip | XMsa (0.15/50 um) in its own VDDH well, its drain (sa) at the right under XMn1; right of it XMsk (0.15/0.75 um), XMsw, XMss, XMsh and XMe9; ntaps on a Metal2 VDDH line below it |
| Channel below the NMOS row | five levels: offn; EN; enb, and sa right of it; PRE and offp; GA, PBL and inb next to the row |
| NMOS row | enable decode, output stage with XMo7 beside XMo2, which has two fingers so that o1 lies on both its sides, XMs6, a tie, N2 inverter, footer, XMn1 and XMn2 on one foot, XMga and XMda, XMgb in a VDDH island, XMe8, XMib with XMip in a VDDL well, static path (XMs2, XMs1) |
| Middle channel | N2 with the pads of OUT, VX, VGP, BOOST, VALID and enb; outb, and e3 at the left; N1 next to the PMOS row |
| PMOS row | XMe7 and the enable decode, output stage, XMs3 over XMs6, XMlk, XMcl, N2 inverter, XMkh, XMs5, XMpc, XMp1, XMgd and XMfp |
| Channel above the PMOS row | GP, alone over its span; PBL, kl, pl, VCASP and lift pads |
| Line 1 | XMsp (0.15/20 um), its drain at the right above XMgd |
| Channel between the lines | VDDH, VSS and hold |
| Line 2 | XMhl (0.15/8 um), its drain dropping to lift on Metal3; XMkl (0.15/4 um) above XMkh and XMpl (0.15/8 um) above XMs5 |
| VDDH rail | Metal1, 0.8 um, with ntaps under it |
| Capacitors | XCa over XMn1, its plate above its landing on GA's track; XCp beside it over XMp1, XMgd and XMfp, its plate below its landing on GP's track; the two Metal5 bottom plates touch and are IN |

XMsa's 50 um sets the width. The short PMOS of the offset path stand in the strip beside XMsa's drain, under GA's cluster, so that XMsa ends under XMn1 and everything right of XMn1 adds to the width, while the rows keep about 18 um free at their left end. That, and XMn2, XMgb and XMe8 in the NMOS row, make the cell 7.9 um wider than the drawing of commit 7aa25f4; the fifth level below the NMOS row makes it 0.6 um taller.

XMgb, the PMOS of GA's transmission gate, stands in the NMOS row beside XMda, because it has an IN pin; its well reaches down through the channel into the strip's well, which ties it. XMsk's gate is XMsa's poly band run on (GATE_POLY), so PBL needs no track beside GA. The VDDL well holds XMip and its tie, 1.8 um from every VDDH well. XMhl stands on line 2 rather than line 1, which XMsp fills above the static devices.

## Foot tie to VDDH

XMnd's source is VDDH, so that foot sits near VDDH while the lane is isolated, XMn1 has no voltage across it, and N1 has no path to the footer at the release (doc/notes/release-pulse.md). XMnd shares its foot diffusion with XMnf, and its source reaches the VDDH line below the strip on a Metal3 stub (PREFER sends it down). XMi1 stands mirrored, 0.4 um from XMnd, so that the stub starts beside XMi1's VSS source rather than its N2 drain.

The figures below come from `signoff run signoff/gl_lane.toml` (SIGNOFF PASS on both), on the extracted lane, each wiring figure summed over the net as in Wiring below.

| Figure | Source on N1 (commit 0dd0da9) | Source on VDDH (commit fb19b85) |
|---|---|---|
| N1 wiring | 3.65 fF | 3.45 fF |
| N2 wiring | 3.48 fF | 3.58 fF |
| enb wiring | 6.05 fF | 6.18 fF |
| foot wiring | 1.32 fF | 1.36 fF |
| lane_delay_fall, tt | 2.49 ns | 2.44 ns |
| gl_lane.area_um2 | 1372.5 um² | 1372.5 um² |

## GP follower drain on VSS, then VDDL

XMfp's drain is VSS rather than IN, so that the input driver no longer sinks the follower's current. XMfp now stands mirrored, and its drain rises at its left end on a Metal3 stub to VSS's track between the lines (PREFER sends it up), which leaves XCp's landing and GP's track where they were.

The figures below come from `signoff run signoff/gl_lane.toml` on each commit (SIGNOFF PASS on both), on the extracted lane; each wiring figure is summed over the net as in Wiring below.

| Figure | Commit 67c0c1a, drain on IN | Commit 382647a, drain on VSS |
|---|---|---|
| IN wiring | 4.63 fF | 4.36 fF |
| GP wiring | 2.72 fF | 2.83 fF: 0.22 fF more to VSS, 0.10 fF less to IN |
| lane_delay_fall, tt | 2.49 ns | 2.41 ns |
| gl_lane.area_um2 | 1372.5 um² | 1372.5 um² |

GP rises 1.66 V above VSS after an input edge at VDDL 1.2 V, so on VSS the follower saw that across it (stress bench at tt, schematic). Its drain is now VDDL, which GP exceeds by at most 0.46 V. VDDL runs on a track of its own in the channel below the PMOS row, and PREFER now sends XMfp's drain down to it; LVS finds VDDL one net. `signoff run signoff/gl_lane.toml` on that drawing gave SIGNOFF PASS, lane_delay_fall 2.43 ns at tt and 1372.5 um².

The follower's drain went back to IN, and the drawing with it (the tables of commit 67c0c1a). On the extracted lane at ss_cold, VDDH 1.08 V, VDDL 0.5 V, nominal, the falling delay was 5.38 ns with the drain on IN and 8.03 ns with it on VDDL (`signoff sim signoff/guelift.toml delay --corner ss_cold --samples 0 --at vddl=0.5`): on a falling edge the follower pulls GP down with IN, which makes XMp1 stronger, and on VDDL it stops once GP reaches VDDL. doc/notes/isolation-ramp.md keeps the attempt.

## Keeping the coupled nodes light

- Each capacitor's top plate leaves on TopMetal1 to a TopVia1 and a stack straight down onto its gate's track, 1.45 um from the MIM edge. The bottom plates touch, so IN needs no trunk, and every IN pin (XMga's and XMda's sources, XMgb's source, XMn2's gate, the joined gates of XMib and XMip) has its own stack up into the plate.
- GA's pins are XMn1's gate, XMga's drain, XMda's drain and gate, with XMgb's drain joined to it on Metal1 across the well edge, and one riser from the strip, which carries the drains of XMsw and XMss, bridged under the strip. The riser stands under XMda's landing, so GA's track runs 4.7 um, from XMn1's gate to XMda.
- sk is only a bridge between XMsk and XMsw. sa runs two levels below GA, and PRE and offp on the level between: PRE as one pad, offp right of GA's span. XMe8 and XMe9, the inverter that makes offp, stand at the right end of the cluster, so offp stays 2.3 um long.
- XMsp's drain drops straight into the GP track, the next level above the PMOS row, and XMgd stands between XMp1 and XMfp. GP's track runs 3.5 um, from XMp1's gate to the landing, which stands where XCp's plate clears XCa's.
- Only N1, N2, outb and short pads cross between the device rows, on three levels. N1 takes the level next to the PMOS row, and no track beside it overlaps its span. The long static lines (EN, enb, offn, hold) run below the NMOS row and between the lines, and their PMOS pins reach them on Metal3.
- No Metal3 column runs under the plates: each adds about 0.25 fF to IN. XMcl and offn's stub to XMga are placed for that reason.
- A gate contact keeps 0.5 um from the pins that come into the same channel from the other row, where its device leaves it a place. XMsw's contact (PRE) stands over its bridged drain for that reason, clear of XMga's offn stub.
- Devices with one gate net stand in columns (the decode, the output stage, XMs3 over XMs6, the N2 inverter), so that their NMOS and PMOS stubs meet instead of crossing.
- XMkl and XMpl stand directly above the strips they feed, which keeps kl and pl under 1 fF.

## Wiring

The extracted wiring capacitance of each net comes from build/signoff/gl_lane/netlists/gl_lane.spice, written by `signoff run signoff/gl_lane.toml` on commit aab862e. It is the sum of every capacitor of the net that is not a device terminal, coupling to other nets included. The earlier figures are from the drawing of commit 7aa25f4, of the schematic of commit bb98d1a.

| Net | Target | This drawing | Of which to IN | Drawing of commit 7aa25f4 |
|---|---|---|---|---|
| GA | 2 fF | 3.43 fF | 0.68 fF | 2.85 fF |
| GP | 2 fF | 2.69 fF | 0.64 fF | 2.69 fF |
| N1 | 3 fF | 3.47 fF | 0.23 fF | 3.02 fF |
| IN | 4 fF | 4.61 fF | | 3.84 fF |
| N2 | 1.5 fF | 3.48 fF | | 2.75 fF |
| outb | 1.5 fF | 3.79 fF | | 4.65 fF |
| sa | | 1.98 fF | | |
| sk | | 0.20 fF | | |

The whole lane carries 88.4 fF of wiring (gl_lane.wiring_fF), against 72.9 fF before. GA gained 0.58 fF: 0.28 fF to sa, 0.24 fF to PRE, whose contact stands over XMsw's drain, and a track of 4.7 against 3.3 um. IN gained 0.77 fF, most of it to VSS and VDDH, with two more stacks to the plates and XMn2's gate. N1 gained 0.45 fF: its track runs 1.6 um further, to XMn2's drain, and that end and its stub lie under XCa's plate (0.23 fF to IN, against 0.09 fF before). N2 runs 3 um further, because XMs6, a tie, XMs3 and XMlk now stand between the output stage and the N2 inverter. outb lost 0.9 fF with the 8 um gate of the old XMs3. The extraction counts the top plate of each capacitor as wiring: on the drawing of commit f01a90d, with its landing cut in a copy of the extracted GDS, XCp's top plate alone carried 1.0 fF (0.39 fF to VSS, 0.32 fF to IN).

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
| PRE | Metal2, on its pad below GA's track | preset enable from the bias block, low for a timed window; gate of XMsw |

## Results

DRC, LVS, the area and lane_delay_fall come from `signoff run signoff/gl_lane.toml` on commit aab862e (SIGNOFF PASS). The delays come from `signoff sim signoff/gl_lane.toml delay --corner tt --samples 0` and `--corner ss_cold --samples 0` on the same commit: extracted lane, schematic detector and bias, VDDL 0.5 V, VDDH at the corner's own value. The schematic rows add `--schematic`, so they carry no wiring at all.

| Check | Result |
|---|---|
| DRC (kit KLayout decks) | 0 markers |
| LVS | match, 13 ports |
| gl_lane.area_um2 | 1373 um² (69.2 by 19.8 um) |
| lane_delay_fall, tt | 2.47 ns, met |

| Corner | VDDH | Netlist | Rise | Fall | Boost | Input capacitance |
|---|---|---|---|---|---|---|
| tt | 1.2 V | extracted | 1.88 ns | 2.47 ns | 72 mV | 15.3 fF |
| ss_cold | 1.08 V | extracted | 3.77 ns | 5.69 ns | 122 mV | 12.8 fF |
| tt | 1.2 V | schematic | 0.92 ns | 1.45 ns | 121 mV | 8.7 fF |
| ss_cold | 1.08 V | schematic | 2.02 ns | 3.20 ns | 208 mV | 2.9 fF |

At ss_cold the fall misses 5 ns by 0.69 ns; the drawing of commit 7aa25f4, of the schematic of commit bb98d1a, met it with 5.00 ns. Part of the loss is the schematic's: XMn2 fights the pull-up until IN falls, which doc/notes/lane-offset-preset.md puts at about 0.2 ns with the compact wire estimates. The extra wiring on IN, N1 and GA accounts for about 0.3 ns by the costs below; the rest is not split here. All the wiring together costs the ss_cold fall 2.5 ns against the bare schematic.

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

The schematic of commit 50ceef7 added 13 devices to that of commit bb98d1a, and the script stopped with "XMe7, XMe8, XMe9, XMgb, XMhl, XMlk, XMn2, XMo7, XMs6, XMsh, XMsk, XMss, XMsw not placed". Placing them took these steps:

- Put short PMOS of VDDH in the strip, right of XMsa. The strip's well and ties follow every device in it.
- Put a PMOS with an IN pin in the NMOS row with 0.65 um to its NMOS neighbours. Its island reaches down into the strip's well, which must lie below it.
- Give a device its gate from its left neighbour's poly band with GATE_POLY, where the net has no track nearby.
- Add one level to a channel for short nets, beside the nets whose spans they clear.

To add a device to the output stage or the static path, put it in the NMOS or PMOS table beside the device whose strip net it shares, so that the two are bridged. A device with the gate of a device in the other row stands over or under it ("A=B"). A device whose three pins all leave on one side needs 0.8 um beside it for its gate contact, as XMe8 has. The NMOS row needs a VSS tie every 20 um (LU.b); the tie beside XMs6 is the middle one.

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
| Commit 0065063, first of the schematic of commit 50ceef7 | GA 3.59 fF, 0.52 fF of it to offn | XMga's offn stub ran 0.34 um beside the riser of XMsw and XMss for 2.4 um | riser under XMda's landing; gate contacts clear of the pins that face them | 5.69 ns |
| Commit aab862e | | | | 5.69 ns |

Smaller failures on the way:

- The PMOS PCells left 0.09 um gaps in pSD between neighbours (pSD.b). One pSD box now covers each row of PMOS.
- Two stubs of one net landing side by side drew overlapping Via1 (V1.a, V1.b). They now share one via.
- A gate contact placed at the mean of its net's pins fell off the 5 nm grid. Computed places are snapped to the grid.
- NMOS and PMOS stubs at one x crossed each other's levels. Devices with one gate net stand in columns, and a stub that still meets another moves to Metal3.
- The script wrote its GDS before its own check failed, and make then took the old file as built. The GDS is written only after every check, and the Makefile deletes a target whose recipe fails.
- A Metal1 bridge 0.03 um short of a ptap's Metal1 broke M1.b. Tap stubs now start inside the tap.
- XMsk's gate first took PBL on GA's level, where PBL's track ran into GA's. Its gate band now runs on from XMsa's.
- XMe5 and XMe6, now 0.5 um long, left their gate contacts 0.44 um from the 0.29 um pad of a Metal3 stub (Metal1 clash). A contact now keeps 0.46 um from such a pad.
- XMo7 took enb from the middle channel, which ran enb across OUT's pad. PREFER sends it below the row.
- XMfp's VSS drain, with no VSS track beside the PMOS row, ran down to the bottom rail and met GA (both on Metal1 and Metal3). PREFER sends it up to VSS's track between the lines.
- Once the NMOS row grew, XMi1 lay more than 20 um from a VSS tie (LU.b). A tie now stands beside XMs6.
- The strip's ties stopped at XMsa's end, 20 um from its new devices (LU.a), and then one stood between their VDDH stubs and bridges (M1.b, same net). The ties now keep clear of all Metal1 there and reach the strip's right end.
- A stack on a 0.15 um strip, XMgb's source, had less than 0.09 um² of Metal1 (M1.d). Stack landings are now 0.32 um tall.
- hold's Metal3 stubs from XMs6 and XMs3 met XMhl's drain stub to lift. XMhl moved 1 um left.
- A stack in the gap beside XMn2, clear of its N1 stub, left IN's coupling to N1 at 0.22 fF, since that coupling lies under XCa's plate. The stack stays over XMn2's foot.
