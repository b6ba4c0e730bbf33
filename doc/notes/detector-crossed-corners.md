# Detector at crossed corners

The signed-off corners pair slow devices with VDDH 1.08 V and -20 C, fast devices with VDDH 1.32 V and 85 C, and each MOS corner with the resistor and capacitor corner of the same side. The specification's ranges also allow the crossings below, which CI does not run. You can run them with:

```
benches/crossed_corners.sh
```

It runs the supply crossings through `signoff sim --at vdd=...`, then makes plain decks from signoff's own ff_hot and ss_cold decks with the resistor, capacitor and bipolar corners swapped, and runs them with ngspice. Everything goes to build/crossed. It takes about 10 minutes on 2 cores.

## Results

Every figure is from the extracted detector (layout of commit 49c3319) in a run of the script on 2026-12-20, with 4 mismatch samples at each VDDH end for the detector bench. Nothing failed.

| Crossing | startup settle_us (VDDL 0 / 1.2 V) | rise_v | fall_v | BOOST falling / rising |
|---|---|---|---|---|
| ss, -20 C, VDDH 1.32 V, res and cap wcs | 2.31 / 2.68 | in the rows | in the rows | in the rows |
| ff, 85 C, VDDH 1.08 V, res and cap bcs | 1.25 / 1.25 | in the rows | in the rows | in the rows |
| ff, 85 C, VDDH 1.32 V, res and cap wcs | 1.61 / 1.45 | 0.372 to 0.468 V | 0.335 to 0.427 V | 0.684 to 0.852 / 0.663 to 0.833 V |
| ss, -20 C, VDDH 1.08 V, res and cap bcs | 1.55 / 1.61 | 0.364 to 0.460 V | 0.331 to 0.417 V | 0.675 to 0.840 / 0.658 to 0.826 V |

The rows valid_rise and valid_fall already run every corner at both VDDH ends, so the supply crossings of the detector bench are covered there. In the passive crossings the detector bench ran at both VDDH ends, and the table gives the range over both.

Before VDDH reaches 0.5 V, the outputs stray at every crossing as they do at the signed-off corners. The highest VALID with VDDL at 0 V was 0.228 V, at VDDH 0.48 V (ss, -20 C, VDDH 1.32 V), and the highest BOOST with VDDL at 1.2 V was 0.26 V, at VDDH 0.26 V (ff, 85 C, res and cap wcs).

The detector draws 1.55 to 1.97 uA from VDDH with fast devices at 85 C and wcs resistors, against 1.0 to 1.3 uA at tt. The macro's static current is specified at tt and 25 C only.

A first version of the script also ran the startup bench with mismatch samples. signoff runs those at the corner's own VDDL of 0.5 V, where the bench expects VALID low, so they read 20 us. They are not cases of the row, and the script no longer makes them. A run of the present script gave the same figures as the table.
