# Detector layout

The hand runs below were made with the cascode taps at 22/49 (VCASP) and 37/49 (VCASN). The rebuilt lane needs one cascode tap near 0.2 VDDH, so VCASP has since moved to tap 10 with its decoupling split in that ratio, and VCASN is gone. The CI run of commit 892376e checked the drawing after that change: DRC clean, LVS matched, and valid_rise, valid_fall and detector_startup met on the extraction.

The detector is drawn by one KLayout script, layout/gl_detector.py, which places the kit's PCells (library SG13_dev) and wires them for this block alone. It reads the device sizes and nets from ip/gl_detector.sp, so the drawing follows the schematic, and LVS checks that the script drew what it meant. The top cell is gl_detector, and the GDS goes to build/gds/gl_detector.gds, which is never committed.

To build it and check it, run:

```
make layout
signoff run signoff/gl_detector.toml
```

To redraw the picture in doc/gl_detector.png after a change, run `klayout -zz -r layout/picture.py` (which draws every cell named in `-rd cells=`, gl_detector by default).

![Detector layout](../gl_detector.png)

## Floor plan

The block is one wiring channel with a row on each side. Every net has one horizontal Metal3 track in the channel, in the order that the script's track list gives, and every device pin reaches its track by one vertical stub.

| Region | Contents | Stubs |
|---|---|---|
| Above the channel | PMOS row: the VALID pair well, the BOOST pair well, the refv switch well and the VDDH well, each with its own ntaps | Metal2, down |
| Above the PMOS row | the nine cap_cmim, with the bottom plate on a Metal5 tab and the top plate brought out on TopMetal1 | Metal4, down |
| Below the channel, left | NMOS row with a ptap every few devices | Metal4, up |
| Below the channel, right | the 49 divider units, the 16 BOOST filter units and, lying below them, the four reference resistors | Metal4, up |

The VALID pair is drawn common-centroid as dummy, VDDL half, reference half, reference half, VDDL half, dummy (xmvi1, xmvr1, xmvr2, xmvi2), and the BOOST pair the same (xmbi1, xmbr1, xmbr2, xmbi2). The dummies have every terminal on their well net, so LVS drops them. The reference's four xmr2 units stand two on each side of xmr1.

The divider units are equal and interleaved: units 1 to 25 take the even places of the row from the left, and units 26 to 49 come back on the odd places. A linear gradient along the row then moves taps 16, 17 and 31 by 40 to 55% of what it would in a row of units in order. Outbound joints are on Metal2, lifted 0.9 um clear of the pins, and return joints on Metal3 at the pins. The filter units follow at the right-hand end and also serve as the divider's neighbours there.

Place the switching nets (VALID, validb, BOOST and the BOOST inverters) and the bias lines apart in the track list. A first drawing with the tracks in alphabetical order put BOOST beside NBIAS over 250 um (21 fF of coupling) and gave the reference a slower start. With the present order the largest coupling from an output inverter's net to any net outside the output inverters and supplies is 2.6 fF (validb to vcmp, and boost_int to bcmp), and every other such coupling is under 2 fF.

## Ports

| Port | Net | Use |
|---|---|---|
| VDDL | VALID pair and BOOST follower gates | sensed supply |
| VALID | output | high while VDDL is valid |
| BOOST | output | high while VDDL is below the BOOST trip |
| VDDH | supply | |
| VSS | ground and substrate | |
| PBIAS | reference PMOS gate line | each lane mirrors a few nA with a 0.15/10 um PMOS |
| NBIAS | reference NMOS gate line | each lane sinks a few nA with a 0.15/10 um NMOS |
| VCASP | divider tap 10/49 | PMOS cascode gate of the lanes |

Each port is labelled on a Metal2 pad (10/25) at the left end of its track, in the top cell.

## Results

The figures come from hand runs on 2026-12-20. The schematic runs used the netlist of commit 489d6b4 with the wire estimates of commit af8ca39 put back (`signoff sim signoff/guelift.toml detector` with 16 samples, and `startup`). The extracted runs used the layout of commit 49c3319, which the same commands simulate once the detector has its layout key. DRC and LVS are from `signoff run signoff/gl_detector.toml`.

| Check | Result |
|---|---|
| DRC (kit KLayout deck) | 0 markers |
| LVS | match |
| gl_detector.area_um2 | 21482 (253.7 by 84.7 um) |

Thresholds over 16 mismatch samples at both VDDH ends (V):

| Corner | rise_v, schematic | rise_v, extracted | fall_v, schematic | fall_v, extracted |
|---|---|---|---|---|
| tt | 0.362 to 0.461 | 0.364 to 0.465 | 0.335 to 0.429 | 0.327 to 0.420 |
| ss_cold | 0.361 to 0.460 | 0.365 to 0.466 | 0.331 to 0.425 | 0.327 to 0.414 |
| ff_hot | 0.366 to 0.465 | 0.366 to 0.467 | 0.342 to 0.437 | 0.335 to 0.430 |
| sf_cold | 0.360 to 0.461 | 0.365 to 0.467 | 0.332 to 0.426 | 0.321 to 0.415 |
| fs_hot | 0.363 to 0.462 | 0.365 to 0.464 | 0.339 to 0.433 | 0.332 to 0.426 |

The specification's limits are a rise below 0.5 V and a fall above 0.3 V. The extraction widens the hysteresis by about 10 mV, because vcmp and the first-stage outputs carry 25 to 50 fF of wiring against the 1 fF estimates, which adds lag at 20 mV/us.

BOOST trips over the same runs (V):

| Corner | falling, schematic | falling, extracted | rising, schematic | rising, extracted |
|---|---|---|---|---|
| tt | 0.662 to 0.850 | 0.665 to 0.848 | 0.653 to 0.839 | 0.645 to 0.831 |
| ss_cold | 0.659 to 0.847 | 0.666 to 0.847 | 0.650 to 0.837 | 0.638 to 0.826 |
| ff_hot | 0.672 to 0.860 | 0.671 to 0.856 | 0.657 to 0.843 | 0.651 to 0.838 |
| sf_cold | 0.659 to 0.848 | 0.664 to 0.846 | 0.646 to 0.834 | 0.638 to 0.825 |
| fs_hot | 0.666 to 0.853 | 0.665 to 0.849 | 0.658 to 0.843 | 0.650 to 0.836 |

Start-up, VDDH from 0 V in 10 us with VDDL at 0 and 1.2 V (settle_us counts VALID, BOOST, PBIAS and NBIAS within 2 mV, and VCASP and VCASN within 1% of their settled levels):

| Corner | settle_us, schematic | settle_us, extracted | highest VALID at VDDL 0 V, extracted | highest BOOST at VDDL 1.2 V, extracted |
|---|---|---|---|---|
| tt | 1.33 / 1.31 | 1.69 / 1.67 | 0.17 V at VDDH 0.32 V | 0.16 V at VDDH 0.36 V |
| ss_cold | 1.61 / 3.09 | 2.33 / 3.83 | 0.23 V at VDDH 0.48 V | 0.19 V at VDDH 0.48 V |
| ff_hot | 1.07 / 1.07 | 1.27 / 1.27 | 0.10 V at VDDH 0.14 V | 0.24 V at VDDH 0.25 V |
| sf_cold | 1.57 / 1.61 | 2.31 / 2.23 | 0.23 V at VDDH 0.36 V | 0.21 V at VDDH 0.43 V |
| fs_hot | 1.13 / 1.11 | 1.35 / 1.35 | 0.13 V at VDDH 0.26 V | 0.12 V at VDDH 0.31 V |

The limit is 10 us. The strays happen while VDDH is below 0.5 V, before the reference runs, where the output inverters themselves have no defined level. With PBIAS held at VDDH and NBIAS at VSS in a patched copy (schematic of commit af8ca39), VALID and BOOST both end the start-up run below 10 uV at every corner, VDDL at 0 and 1.2 V.

The detector draws 1.01 to 1.34 uA from VDDH at tt (1.08 to 1.32 V, extracted), and each lane's mirror loads take 5.6 to 8.2 nA more.

A lane-edge check (extracted, tt, VDDH 1.2 V, VDDL 0.8 V) put 8.3 fF from a 1.2 V, 50 MHz square onto each cascode tap, about 10 fC an edge as eight lanes switching together. VCASP and VCASN moved by 13 mV peak to peak, tap31 by 8.4 mV and the filtered BOOST input by 2.1 mV, against a BOOST hysteresis of 12.9 to 28.7 mV in the extracted detector runs.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The start-up pull-down xms1 wired to NBIAS instead of PBIAS | tests/faults/startup_pull_on_nbias.patch | detector_startup in signoff/guelift.toml, 7 of 10 runs: 20 us at ss_cold and sf_cold, 20 us at tt and fs_hot with VDDL 1.2 V, 14.3 us at tt with VDDL 0 V. At ff_hot the reference starts by leakage (1.4 us), and at fs_hot with VDDL 0 V the weakly biased comparator still gives the right BOOST (2.2 us) |
| Gate pads drawn without their contact | tests/faults/gate_contact_missing.patch | lvs in signoff/gl_detector.toml |

The circuit fault was checked by running the startup bench in a patched copy of the project (extracted, since `make layout` redraws the block from the patched schematic).
