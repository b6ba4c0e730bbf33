# Detector bring-up

Each fault below was met while the detector was brought up on the detector and startup benches (schematic).

| Fault | Cause | Fix |
|---|---|---|
| Reference started with no start-up path | pbias lagged the VDDH ramp, so the beta multiplier left its zero-current state by itself | 150 fF cap_cmim from pbias to VDDH, which gives a real zero-current state |
| Weak bias at ss_cold after start-up | a start-up through three stacked PMOS diodes lifted kick to only 0.2 V | kick coupled from VDDH by a capacitor, with a DC keeper from a divider tap as a backup |
| VALID high with no bias at cold | the comparator output floated high | a few-nA bleed on the VALID comparator output |
| 170 to 240 ns of lag at 1 V/us | the first-stage outputs swung 0.5 to 0.8 V | clamps, bleeds, a small second-stage input device and skewed first inverters; lag now 36 to 94 ns |
| BOOST oscillated at its trip on slow ramps | charge from the tap switches kicked the reference the wrong way | VALID switches taps with one control on an NMOS and PMOS pair; BOOST hysteresis is a steered current |
| BOOST reference drifted 33 mV at VDDH 1.08 V | the PMOS pair had no headroom and the NMOS tap switch at 0.69 V was nearly off | matched NMOS followers shift both inputs down by one gate voltage |
| Timestep too small | a hysteresis current source floated while off | the unused current is steered to VSS |
| Offset sigma 7.5 mV | a 1 um2 NMOS mirror | 2 um by 2 um mirror, sigma about 4.2 mV |
| Thresholds shifted by 20 mV | second-stage devices of another channel length than the mirror | resized to trip near mirror balance |
| Timestep too small at BOOST edges in 1 of 16 samples | the default charge tolerance of 10 fC | chgtol=1e-15 in the detector decks |
| BOOST high with the bias off (VDDH up, PBIAS held at VDDH and NBIAS at VSS in a patched copy) | the BOOST comparator output had no bleed, so leakage set it | a 0.15/10 um PMOS bleed from VDDH on bcmp, gate on tap30; with tap33 or above it lost to leakage at ss_cold |
| VALID high for 600 ns at VDDH 0.31 to 0.39 V with VDDL at 0 V (tt), and up to 0.48 V at ss_cold | the start-up pull on PBIAS turned xmvp3 fully on before the mirror had current | an NMOS on vcmp driven by kick holds VALID low until the reference runs; the highest VALID is now 0.10 V |
| Cascode taps 25% low at the end of the VDDH ramp and settle_us at 9.7 us at ss_cold | 1 pF to VSS on each tap behind a string of several Mohm | each tap's capacitance is split between VDDH and VSS in the tap's own ratio, so the taps follow VDDH at once; settle_us is now at most 3.1 us |

Removing the start-up transistor xms1 or the coupling capacitor xcsk in a patched copy makes detector_startup fail at ss_cold (VALID never correct in 20 us) and sf_cold (15.4 us and 1.3 us). At tt and the hot corners the reference starts by itself through leakage, and with VDDL at 0 V a dead detector reads VALID low, which is correct, so the row passes there.
