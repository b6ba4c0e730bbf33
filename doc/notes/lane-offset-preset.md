# Lane offset: cut, preset and the point above the BOOST trip

GA rests one diode drop above its input while BOOST and VALID are both high. This note covers three failures around that offset: how it is cut, how fast it comes back, and the lane just above the BOOST trip, where it is cut. Figures are from the schematic with the compact wire estimates; each names its run.

## The cut left GA at VDDH

The offset used to be cut by XMga alone, an NMOS that shorts GA to IN while offn is high. An NMOS passes a high level only up to its gate less a threshold, so with IN high at VDDL 1.2 V XMga was off and the offset source lifted GA to VDDH: 1.320 V at ss_cold and 1.309 V at ff_hot, VDDH 1.32 V (operating point of one lane with its bias, run by hand). That is the gate-peak case the cut exists to prevent.

XMss now switches the offset source itself off while offn is high, and XMga still shorts GA to IN while IN is low. With IN high at 1.2 V GA then rests at 0.996 V at ss_cold, below its input.

## GA came back in microseconds

When the offset is switched on (VALID rising at wake, or BOOST rising as VDDL falls through the trip), GA must climb by its offset on the offset current alone, about 1 nA at ss_cold into about 20 fF. In a deck run by hand (one lane with its bias, VDDL 0.5 V, BOOST stepped high with 10 ns pulses from 100 ns later), a lane without a preset missed every edge for the 700 ns simulated at tt and at ss_cold.

The bias block now holds PRE low for a timed window once BOOST and VALID are both high, and in that window XMsk, a short copy of the offset source about 60 times as strong, lifts GA. The window's timer is a cap_cmim discharged by a copy of the reference, so it lasts about 300 ns at ss_cold and closes before VDDL, rising at 1 V/us from the VALID trip, reaches the BOOST trip; it is reset at once when the offset is switched off. In the same deck a first version, half as strong with a window of microseconds, followed from its first edge at tt and ff_hot and missed the first 14 edges (130 ns) at ss_cold; the kept version misses the first 4 edges (40 ns) at ss_cold.

Two versions failed on the way:
- PRE was first an analog line, switched between PBL and VDDH. The timer's slow ramp left the switch and the pull-up on together for hundreds of ns as the window closed, which lifted PBL by 0.35 V at ff_hot. A regenerative device on the timer now snaps the window shut.
- Even with a clean edge, the charge of the PRE line moved PBL by about 25 mV when the window opened. PRE is now a digital line that switches a series device (XMsw) above XMsk, whose gate stays on PBL.

With the preset, `signoff sim signoff/guelift.toml wake --corner ss_cold --at ramp_ns=100 --at vddl=0.6 --schematic` gives 238 ns, and 218 ns at tt, where the CI run of commit 892376e gave no value at ss_cold and 339 ns at tt.

During the window GA rests about 0.1 V higher than usual. At ss_cold and VDDH 1.32 V, where the BOOST trip is 0.836 V, an input held high just below the trip puts GA near 1.31 V while the window lasts. The stress bench covers that case.

## Slow just above the BOOST trip

Above the trip the offset is cut, so GA follows IN only through its coupling capacitor, and at VDDL 0.70 V it reaches about 0.52 V. The delay_trip bench (VDDL 20 mV above the trip that a slow ramp finds) gave a rising delay of 5.59 ns at ss_cold (`signoff sim signoff/guelift_project.toml delay_trip --corner ss_cold --schematic`).

XMn2, an NMOS driven by IN itself, now joins the pull-down above the footer. At 0.5 um it gave 1.67 ns at the trip but slowed the falling edge at VDDL 0.5 V and ss_cold from 5.84 to 6.21 ns, because it fights the pull-up until IN falls. At 0.2 um it gives 2.52 ns at the trip and 6.01 ns at VDDL 0.5 V (delay bench, ss_cold, VDDH 1.08 V, nominal). The falling delay at ss_cold was already out of reach (doc/notes/lane-rebuild.md), and the other corners keep their margin.
