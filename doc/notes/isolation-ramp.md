# Isolation through a slow VDDL ramp at ss_cold

## What fails

With VDDL ramping from 0 V to 0.5 V or 1.2 V in 10 us at ss_cold, the detector raises VALID at VDDL 0.375 V, and the sequencer releases the isolation about 160 ns later at 0.382 V. Lanes whose input is low then read it as high, and their outputs rise to VDDH: isolation_ramp reads 100 to 101% against its 10%. Every other corner and ramp meets the row.

## Cause

At VDDL 0.38 V and -20 C the input driver's NMOS has a gate of 0.38 V and sinks about 1 nA (known-traps.md gives 0.03 uA/um at 0.40 V). Two currents of the lane flowed into IN:

| Source | Current | When |
|---|---|---|
| GP's source through the follower XMfp, whose drain was IN | a few nA | always |
| The GA preset through the offset diode XMda | about 60 nA | for a few hundred ns after VALID rises |

Before VALID, IN of a low lane sat at 0.35 V, close to VDDL; after it the preset lifted IN to 0.55 V. With GA one offset above IN, XMn1 pulled N1 down at the release.

## Attempts

Every figure is from `signoff sim signoff/guelift.toml iso_ramp --corner ss_cold --at ramp_ns=10000 --schematic` and, for the wake, `signoff sim signoff/guelift.toml wake --corner ss_cold --at ramp_ns=100 --schematic` (schematic lane, extracted detector).

| Attempt | isolation_ramp, VDDL 0.5 / 1.2 V | wake_time at ss_cold, VDDL 0.6 / 1.2 V | Outcome |
|---|---|---|---|
| As built, with the stiffer bias lines | 100 / 100.9% | 278 / 280 ns | The preset and the follower lift IN |
| The preset shares a reservoir, held one offset above VSS by copies of XMsa and XMda, with GA; the follower drains to VSS | 0.0039% / stopped at the BOOST trip (solver) | 701 / 280 ns | No current reaches IN, but a high lane's GA is pulled down to a low lane's level, and its next edge waits for the offset source |
| The same with the reservoir's diode a quarter as wide, so that the shared level lands at the offset | not run | 701 / 280 ns | The same: the fault is the reservoir's reference to VSS, not its level |
| The current preset kept; the follower drains to VSS, then to VDDL | 100.1% / 101.1% | 278 / 280 ns | The follower no longer lifts IN before VALID, but the preset still does after it |

On the schematic the follower on VSS also sped the falling edge at ss_cold (4.16 ns against 5.34 ns nominal at VDDH 1.08 V), but GP rises to 1.66 V above an input edge at VDDL 1.2 V, so on VSS the follower saw 1.66 V across it. On VDDL it saw at most 0.46 V, but the extracted lane then fell in 8.03 ns against 5.38 ns with the drain on IN (ss_cold, VDDH 1.08 V, nominal): on a falling edge the follower pulls GP down with IN, and on VDDL it stops once GP reaches VDDL. The follower drains to IN again, as built before these attempts.

## Where it can be mended

A reservoir referred to IN rather than VSS (its capacitor and its diode on IN) would preset a high lane and a low lane alike, with no current into IN but the offset source's own. It adds a capacitor of about 8 by 8 um to each lane and has not been drawn or run.
