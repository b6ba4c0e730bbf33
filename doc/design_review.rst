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
     - EN gates the lane input (NAND2 of IN and EN) and clears the latch to output-low through an NMOS
       driven from VDDH, so a released lane sees a real, boosted edge.
     - iso_ramp (10 us ramps, latches preset high) and wake (latches preset opposite to steady inputs)
   * - DR2
     - VDDL 1.2 V, VDDH 1.32 V, ss_cold with the wcs capacitor. A kick with a coupling ratio of 0.2 and the
       precharge PMOS left out lifts the gate to about 1.48 V.
     - Misses stress_peak
     - The detector's BOOST output enables the kick only below a VDDL trip, and the ratio of about 0.4
       counts the precharge PMOS's overlap and channel charge.
     - stress (VDDL swept 0 to 1.2 V and back at 1 V/us at both VDDH ends); detector prints the BOOST trip
   * - DR3
     - VDDL 0.5 V, sf_cold. A kick taken two gate delays after the input finds the gate node only 30 to 50%
       charged, and drain feedback then eats the boost.
     - Delay margin
     - The kick starts once the gate node has charged (it is triggered by the gate node itself) and ends
       only after the output has followed.
     - delay prints the gate voltage at kick onset (gate_at_kick_mv), boost_mv and the delays with BOOST low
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
