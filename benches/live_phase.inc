* Live phase before the case under test

* VDDL rises to 1.2 V under isolation, the sequencer releases the lanes, and the inputs that the
* deck gives for the live phase set every latch. A sleep request then isolates the lanes, the inputs
* take their values for the case at 520 ns, and VDDL is removed from 550 to 650 ns. The request is
* dropped at 700 ns, and the sequencer stays isolated until VALID returns.
.param live_vddl=1.2
.param case_start=520n
.param off_end=650n

* sleep request
VSLP sleep_req 0 pwl(0 0 450n 0 450.1n {vdd} 700n {vdd} 700.1n 0)
