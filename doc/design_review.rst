Guelift design review
=====================

The plan was reviewed before any circuit was drawn, and reviewed again later. Each reviewer had only the
specification, the plan and the locked limits, worked concrete cases through the plan by hand, and reported
only faults that a case showed. No simulation was run for the review itself. The table keeps every fault
that held, with the change made and the test or run that now covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - ss_cold or sf_cold, VDDH 1.08 V, 10 us VDDL ramp, inputs low, latches holding the output-high state.
       ISO falls at VDDL of about 0.4 V, where an unboosted pull-down has 10 to 40 times less current
       than at 0.5 V, so OUT stays high for microseconds.
     - Blocks the macro
     - Revised with the lane: the input NAND is gone. While isolated a VDDH device sets N1 high (output
       low) and a footer cuts the pull-down; on release a high input pulls N1 low through GA, which is
       held at IN while the offset is cut and then rises one diode drop above it.
     - iso_ramp (10 us ramps, latches preset high) and wake (latches preset opposite to steady inputs)
   * - DR2
     - VDDL 1.2 V, VDDH 1.32 V, ss_cold with the wcs capacitor. A kick with a coupling ratio of 0.2 and the
       precharge PMOS left out lifts the gate to about 1.48 V.
     - Misses stress_peak
     - Revised with the lane: there is no kick pulse. GA rests one diode drop above IN and never above it
       by more than the offset, which is cut above the BOOST trip; GP's pull-up has a cascode.
     - stress (VDDL swept 0 to 1.2 V and back at 1 V/us at both VDDH ends); detector prints the BOOST trip
   * - DR3
     - VDDL 0.5 V, sf_cold. A kick taken two gate delays after the input finds the gate node only 30 to 50%
       charged, and drain feedback then eats the boost.
     - Delay margin
     - Revised with the lane: the coupled edge and the offset replace the kick, so no gate floats
       half-charged.
     - delay prints boost_mv and the delays with BOOST low
   * - DR4
     - sf_cold, VDDH 1.32 V. The current limiter that lets an unboosted 0.5 V pull-down win also caps the
       rising side, a fixed share of the delay and a rise-fall asymmetry at every VDDL.
     - Duty and delay margin
     - The latch budget counts the rise through the limiter, and the duty target allows for it.
     - duty prints rise_ns and fall_ns beside distortion_pts
   * - DR5
     - tt, 10 us ramp to 0.6 V. The outputs follow at about 7.3 us, before VDDL crosses 0.5 V at 8.33 us,
       so a wake figure taken from the crossing comes out negative, and a measure waiting for an edge
       never fires on a steady input.
     - Misses wake_time by measurement
     - wake_ns runs from the 0.5 V crossing to the last instant at which an output disagrees with its
       input, floored at 0. Latches start opposite to their steady inputs.
     - tests/test_measure_wake.py (outputs that follow before the crossing give 0); the wake bench
   * - DR6
     - The rows implied about 396 runs and 170 to 330 CPU-minutes, over the 30-minute aim for CI on 8 cores.
     - CI margin
     - Stress runs at the two VDDH ends with VDDL swept inside the bench; long ramps toggle inputs only from
       just before VALID; faults aim at short rows; each bench states its minutes.
     - The README's results table records the wall time of the CI run
   * - R7
     - Lanes live at VDDL 1.2 V. The controller raises sleep_req, gets sleep_ack, drops sleep_req as in a
       four-phase handshake and removes VDDL. VALID stays high while VDDL decays, so the count restarts and
       ISO falls into a collapsing domain. Read the other way (valid must fall first), a cancelled sleep
       leaves the lanes isolated for ever.
     - Glitches on every sleep
     - sleep_req is a level held until wake. While it is high ISO stays high, the count stays cleared and
       sleep_ack follows it from any state, one clock after ISO. Counting needs sleep_req low and VALID high.
     - seq_bench: sleep with sleep_req held while VDDL is removed, sleep cancelled with VDDL on, a request
       during the count
   * - R8
     - VDDH 1.32 V, VDDL rising at 1 V/us with inputs toggling. A BOOST tap at 2/3 VDDH trips at 0.91 V with
       offset, and a 100 ns lag lets VDDL reach 1.01 V with the kick on: 1.01 x 1.4 + 0.05 = 1.46 V. The
       stress rows have no mismatch samples, so they see the nominal trip and pass.
     - Misses stress_peak on parts with offset
     - The BOOST tap is at 31/49 of VDDH (0.633). The detector bench gave a trip of 0.660 to 0.863 V over
       the five corners, both VDDH ends and 16 mismatch samples (schematic), so the kick still covers
       VDDL 0.6 V and the plan's peak stays under 1.42 V.
     - detector prints the BOOST trip at every corner with 16 mismatch samples; stress
   * - DR7
     - ss_cold, VDDL 0.5 V. An inv_1 driver takes 3.7 ns from IN at 50% to 90% and 5.0 ns to 10% into
       4 fF, because an lv NMOS gives only 0.17 uA/um at 0.45 V there.
     - Blocks delay and function
     - The input condition is an sg13g2_inv_4 from VDDL at each IN, stated with the lane's input capacitance.
     - Every bench drives IN from an inv_4; delay prints input_ff and the inv_1 delays for information
   * - DR8
     - VDDL 0.5 V. Two VDDL gates before the boosted gate and a kick after the gate has charged give 6 to
       8 ns at tt and no edge at ss_cold, slower than a plain cross-coupled shifter.
     - Blocks delay
     - IN reaches an NMOS pull-down (GA) and a PMOS pull-up (GP) on the same latch node through cap_cmim
       capacitors, and each gate rests near its threshold: GA one diode drop above IN, GP at a replica
       of the pull-up at rest.
     - delay (periodic edges and edges after 500 ns holds, boost_mv, input_ff); doc/notes/lane-rebuild.md
       keeps the edge timing at ss_cold
   * - DR9
     - EN low, IN high, VDDL 1.2 V. A hold stack gated by raw IN fights a PMOS and the A inverter
       crowbars VDDL, 74.5 uA a lane at tt.
     - Reliability
     - No lane node is driven from two sides while isolated: a footer cuts the pull-down, the offset
       source is cut and GA is held at IN, and the static path is gated by EN.
     - iso_current (project rows: 50 nA of VDDL current a lane at ff_hot, and 250 nA of the bank's VDDH
       current a lane at tt, since a foot held at VSS let the pull-down fight the isolation clear and draw
       over 100 uA a lane; doc/notes/isolated-vddh-current.md)
   * - DR10
     - tt, VDDH 1.32 V. VDDL collapses below 0.05 V but VALID, EN and the outputs fall about 37 ns later.
     - Reliability
     - The response is bounded and stated.
     - collapse (project row, 100 ns from VDDL at 0.3 V to every output low, every corner; BOOST's rise
       reaches the lanes about 40 ns late at ff_hot, so the offset stays off until VALID has fallen;
       doc/notes/collapse-offset-glitch.md)
   * - DR11
     - VDDH ramp with the reference not yet running. BOOST has no bleed and is undefined.
     - Start-up
     - A bleed holds the BOOST comparator output in its safe state (BOOST low) while the bias is off.
     - startup prints BOOST and VALID during start-up
   * - DR12
     - The wake and isolation benches preset latches with .ic, which the isolation clear overrides.
     - Test gap
     - Benches set each latch by a live phase before isolation.
     - wake, iso_off, iso_ramp print the state before release
   * - DR13
     - save all on the bank writes 2192 vectors, 287 MB a run.
     - CI time
     - The stress bench saves the MOS terminals only.
     - stress; doc/notes/bench-run-time.md
   * - DR14
     - rst_n releases straight into the sequencer's flip-flops.
     - Logic
     - A two-flop reset synchroniser: rst_n resets every flip-flop at once, and its release reaches them on
       the second clock; iso is high through reset and those two clocks.
     - seq_bench times the release of reset while active and 1 ns and 19 ns before an edge (iso falls
       after 2 + 10 clocks, against a reference with its own synchroniser); seq_reset for unknown outputs;
       seq_flow times the synchroniser's recovery checks
   * - DR15
     - ss_cold, falling edge. With both boosted devices on N1, a buffer taken from N2 waits for a slow
       static pull-down behind a VDDL inverter.
     - Blocks delay_fall
     - N2 is a VDDH inverter of N1 and OUT is taken from N1 through three VDDH stages.
     - delay at ss_cold with 12 samples
   * - DR16
     - 1 pF on a bias line recharged by 5 nA takes 40 us for 0.2 V, so lines grounded with BOOST low leave
       the lanes with no offset after VDDL scales down.
     - Start-up, wake, live scaling
     - The bias lines (PBL, VX) are never discharged; each lane cuts its own offset with a switch, and the
       lines are mirrors of the detector's reference, eleven and five units strong, so they settle with it
       (doc/notes/bias-startup.md). GA itself is preset: for a
       timed window after the offset is switched on, a stronger copy of the offset source lifts it
       (doc/notes/lane-offset-preset.md).
     - startup (settle_us covers the bias lines); wake; stress follows the sweep down to 0.5 V with 10 ns
       pulses
   * - DR17
     - VDDH 1.08 V, ss_cold, VDDL just above the BOOST trip. With the offset cut, GA's coupled step is
       short of the boosted 0.5 V case.
     - Function over the range
     - Above the trip the offset source is switched off and GA follows IN, which is then 0.66 V or more,
       and a small pull-down driven by IN itself joins XMn1.
     - pattern_trip and delay_trip (project rows at the trip plus 20 mV, every corner)
   * - DR18
     - VDDL 1.2 V, VDDH 1.32 V. Eight lanes' edges inject about 10 fC into an undecoupled cascode tap.
     - stress_peak, BOOST chatter
     - The cascode tap (VCASP, 10/49 of VDDH) has about 1 pF of its own, and the BOOST tap is filtered.
     - stress with all eight lanes switching together at 1.2 V and around the BOOST trip
   * - DR19
     - The first CI took 278 CPU-minutes, 160 to 200 of them in the 10 us wake and stress runs.
     - CI margin
     - The pattern bench holds the whole bank at once, the stress sweep toggles only where it matters,
       and each bench states its minutes.
     - doc/notes/bench-run-time.md keeps a table of CPU-minutes per bench; the README records the wall time
   * - DR20
     - Release with every input low, VDDL 0.5 V, mismatch. A foot tied to N1 joins N1 to the footer while EN
       rises and enb is still high.
     - False output high
     - XMnd ties foot to VDDH.
     - release (release_low, 12 samples); isolation_ramp_mismatch
   * - DR21
     - VDDL 0.5 V, eight lanes rising together. Their followers' gate charge lifts VX 50 to 62 mV (commit
       96d2445), so GP returns late.
     - Falling delay, lost pulse
     - 0.5 pF from VX to VSS.
     - bank_delay
