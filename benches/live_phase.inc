* Live phase before the case under test

* VDDH rises from 0 V in 40 ns, and the detector settles with VDDL at 0 V and the sequencer in reset for
* the 10 us that the detector_startup row allows, until live_start. All later times count from live_start.
* VDDL then rises to 1.2 V under isolation, the sequencer releases the lanes, and the inputs that the deck
* gives for the live phase set every latch. A sleep request isolates the lanes at 1000 ns, the inputs take
* their values for the case at 1070 ns, and VDDL is removed from 1100 to 1200 ns. The request is dropped at
* 2200 ns, and the sequencer stays isolated until VALID returns.
* The settled detector takes up to 270 ns to raise VALID and 400 ns to drop it at the cold corners, so the
* request waits for the release and is dropped only once VALID has fallen, as the README asks of a controller.
.param live_start=10u
.param live_vddl=1.2
.param sleep_start={live_start + 1000n}
.param case_start={live_start + 1070n}
.param off_start={live_start + 1100n}
.param off_end={live_start + 1200n}
.param sleep_end={live_start + 2200n}

* supply VDDH from 0 V
* Raise VDDH from 0 V, because the operating point with VDDH up and VDDL at 0 V fails at ss_cold.
VH vddh 0 pwl(0 0 40n {vdd})
VHB vddh_bench 0 pwl(0 0 40n {vdd})

* sleep request
VSLP sleep_req 0 pwl(0 0 {sleep_start} 0 {sleep_start + 0.1n} {vdd} {sleep_end} {vdd} {sleep_end + 0.1n} 0)
