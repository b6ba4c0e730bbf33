# Lane at crossed corners

The signed-off corners pair each MOS corner with the resistor and capacitor corner of the same side. The specification's ranges also allow the opposite pairings. The lane's delay rows already run both VDDH ends at every corner, so only the passive crossings are new for the lane. You can run them with `benches/crossed_corners.sh`, which also covers the detector (doc/notes/detector-crossed-corners.md).

## Results

These figures come from plain decks made by the script from signoff's own delay and duty decks, with the resistor, capacitor and bipolar corners swapped. The lane and detector are the extracted drawings of commit 00f8b4e. Every figure is nominal, with no mismatch. The delay is at VDDL 0.5 V and the duty distortion at VDDL 0.6 V.

| MOS corner, passives | Rise, VDDH 1.08 / 1.32 V | Fall, VDDH 1.08 / 1.32 V | Input capacitance | duty_distortion |
|---|---|---|---|---|
| ff_hot, wcs | 1.34 / 1.39 ns | 3.48 / 2.82 ns | 18.2 fF | +1.13 points |
| ss_cold, bcs | 3.62 / 3.60 ns | 4.74 / 4.24 ns | 13.7 fF | -1.08 points |
| sf_cold, bcs | 1.65 / 1.64 ns | 2.72 / 2.44 ns | 14.8 fF | -0.55 points |
| fs_hot, wcs | 1.94 / 1.98 ns | 4.73 / 4.30 ns | 15.9 fF | -0.24 points |

Nothing failed, and no plain deck stopped. The signoff run that made the ss_cold duty deck hit its time-out on the loaded machine; the plain deck ran to its end, and its figure was measured by hand with the bench's own post command. Every nominal delay is within the 5 ns of the delay rows, and every distortion within the 5 points of duty_distortion. The ss_cold crossing's nominal fall of 4.74 ns sits below the signed-off ss_cold figure, which misses with mismatch (signoff/pending).

At ff_hot and fs_hot with wcs passives, boost_mv is -28 to -15 mV: at the edge, GA sits below VDDL rather than above it. The lane still meets its delay there.

## Supply crossings of the detector

The same run gave the following for the detector's start-up. Slow devices at -20 C with VDDH 1.32 V settled in 2.73 us (VDDL 0 V) and 2.67 us (VDDL 1.2 V). Fast devices at 85 C with VDDH 1.08 V settled in 1.09 and 1.51 us.

With wcs passives at ff_hot, VALID rose at 0.375 to 0.471 V and fell at 0.341 to 0.437 V over 4 samples at each VDDH end.

## Not run

The run stopped before the passive crossings of the detector at ss_cold and of the startup bench. The script's first version also stopped before the lane's decks: signoff exits non-zero when a row misses at a signed-off corner, and ss_cold's delay row does. The script now reports such a miss and goes on.
