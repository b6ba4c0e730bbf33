# Lane rebuild on coupled gates

The first cut put an input NAND and an inverter in VDDL before the boosted gate and gave no edge at ss_cold. The lane now couples IN through cap_cmim capacitors straight into the gate of the pull-down XMn1 (GA) and the gate of the pull-up XMp1 (GP), both on the latch node N1. This note keeps the versions that were simulated on the way, with what changed and what they gave, so that you can see why the kept lane looks as it does.

Every figure here comes from the delay and leak benches run by hand as plain ngspice decks at one corner, on the schematic with wire estimates, with an inv_4 driver from VDDL at 0.5 V and a 10 ns pulse train followed by 500 ns holds. Unless a row says otherwise, the bias came from the detector's own reference and the figures are nominal, without mismatch. The worst falling edge is always the first periodic one after a long low hold.

## Where the time of an edge goes

At ss_cold, VDDH 1.08 V, on the kept lane (delay bench, nominal):

| Edge | IN 50% to 90% (or 10%) | Gate moves | N1 crosses half VDDH | OUT crosses half VDDH |
|---|---|---|---|---|
| rising | 1.7 ns | GA starts with IN, 0.2 V above VDDL at the end | 1.0 ns after IN at 50% | 2.4 ns |
| falling | 2.5 ns | GP follows IN down by about 0.4 V | 3.8 ns after IN at 50% | 4.9 ns |

The rising edge is fast, because GA rests one diode drop above IN and the pull-down acts while IN is still at a third of its swing. The falling edge waits for IN to come within about 0.15 V of ground, because GP starts about 0.35 V above the PMOS threshold at this corner, and the single 1 um pull-up then slews N1 through its cascode. The driver's own slow tail is about half of the falling delay.

## Versions

| Version | Change | ss_cold rise / fall | ff_hot static, IN high / low | Outcome |
|---|---|---|---|---|
| A | GP floats between edges, PMOS follower from GP to IN, no source on GP, pull-up 3 um with a cascode at VSS | 1.8 / 2.4 ns; 12 samples 2.3 / 3.0 ns (3 samples stopped in the operating point) | 32 uA with the input high | GP has no DC path, so the operating point sets the static current, and GP reached 1.58 V at ff_hot, VDDL 1.2 V |
| B | A with a few nA source on GP | 2.7 / 3.5 ns | 622 / 72 nA at VDDL 0.5 V | The follower at a drain 0.7 V below GP rests GP 50 mV lower than its replica at ff_hot, so XMp1 carries 566 nA |
| C | B with GP reset to a replica line by a one-shot for a few ns after each rising edge | operating point stops at ss_cold; tt fall 4.2 to 4.4 ns | not run | The reset window closes while IN is still rising at ss_cold, so GP ends above its rest level |
| D | GP tied to its rest line through a long PMOS, no follower | falling edges missed at ss_cold | 104 / 34 nA at VDDL 1.2 V | The resistor pulls GP back during the falling edge |
| E | Pull-up 1.5 um, 16 fF coupling, bias divided by 16, replica 12 um wide | 1.8 / 5.1 ns | 85 / 152 nA at VDDL 0.5 V | Static met at 1.2 V only; GA's offset current set the low-input current |
| kept | Pull-up 1 um with 19 fF coupling (ratio about 0.8), cascode at 0.2 VDDH, GA offset from five sources in series, GP source from two, follower 1 um by 0.5 um, replica 3 um | 2.4 / 4.9 ns at VDDH 1.08 V, 2.5 / 4.6 ns at 1.32 V | 41 / 49 nA at VDDL 0.5 V, 33 / 24 nA at 1.2 V | Kept |

The kept lane trades the falling delay at ss_cold against the static current at ff_hot. Both come from how close GP rests to the PMOS threshold. The detector's reference current grows about four times from tt to ff_hot (96 nA to 242 nA in the leak bench), so a rest level that is close enough to the threshold at ss_cold for a 2.5 ns fall draws several hundred nA at ff_hot (versions A and B), and one that meets 50 nA at ff_hot leaves the ss_cold fall near 5 ns. A bias whose current falls with temperature, or a pull-up that is cut while N1 is held low, would move this trade. Neither has been tried yet.

## Stress of the coupled pull-up gate

With a coupling ratio of 0.8, GP rises about 0.7 V above its rest level when IN rises after a long low hold, which is 1.96 V at ff_hot, VDDH 1.32 V and VDDL 1.2 V (delay bench by hand). The pull-up's drain therefore sits behind a cascode whose gate is the detector's tap at 10/49 of VDDH, so the pull-up never sees more than about 1.4 V between gate and drain. The cascode costs about 1 ns of the falling edge at fs_hot against a cascode at VSS. The follower and the source on GP have their gates at VX and PBL, so neither sees the peak. The stress bench judges the whole macro.

## Operating point at ss_cold

Two operating-point failures were found and mended. With BOOST low, GA's only DC path was the offset diode, which carries picoamperes at -20 C, so the transient's operating point stopped. XMga now holds GA at its input whenever the offset is cut. The delay bench at ss_cold and VDDH 1.08 V still stopped with "timestep too small" 44 ns into the run, and `.option trtol=1` in the deck cleared it, as it had in the stress bench.
