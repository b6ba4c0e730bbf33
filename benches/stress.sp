Guelift device stress

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include loads.inc

* solver choice
* KLU is 1.8 times faster on the delay bench with the same figures.
.option klu

* solver
* Tighten the truncation error, because a latch flipping within one long step stopped runs at tt
* with "timestep too small", whatever the step cap.
.option trtol=1

* BOOST trip and the VDDL window in which all lanes toggle around it
.param trip_ratio=0.633
.param trip_window=0.06
.param settle=8u
.param sweep_start={settle + 1000n}
.param trip_toggle_start={sweep_start + (trip_ratio*vdd - trip_window)*1u}
.param trip_toggle_count={ceil(2*trip_window*1u/20n)}

* supplies from 0 V
* Start from all supplies at 0 V, because the operating point with VDDH up and VDDL at 0 V fails at ss_cold.
* VDDL waits 8 us, the detector's start-up with the bias lines under eight lanes, because VDDH is up long
* before VDDL in use. The wait runs at a 20 ns step, since nothing switches in it.
VH vddh 0 pwl(0 0 200n {vdd})
VHB vddh_bench 0 pwl(0 0 200n {vdd})

* VDDL rises in 100 ns under isolation and collapses in 10 ns, then sweeps from 0 to 1.2 V at 1 V/us,
* back to 0.5 V, holds there for the pulses and falls to 0 V at 1 V/us
VL vddl 0 pwl(0 0 {settle + 250n} 0 {settle + 350n} 1.2 {settle + 750n} 1.2 {settle + 760n} 0
+ {sweep_start} 0 {settle + 2200n} 1.2 {settle + 2300n} 1.2 {settle + 3000n} 0.5 {settle + 3120n} 0.5
+ {settle + 3620n} 0)

* Hold ISO high through the fast rise and 300 ns after it, as the sequencer does after VALID, because
* the architecture has VDDL move at 1 V/us or slower while the lanes are live. ISO stays low through the collapse.
VISO iso_src 0 pwl(0 0 200n {vdd} {settle + 650n} {vdd} {settle + 650.1n} 0)
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* input level as a fraction of VDDL
* The inputs are high through the collapse and idle low below VALID. All lanes switch together around
* the BOOST trip, at 1.2 V and at 0.5 V after the sweep down.
VU_HOLD unit_hold 0 pwl(0 1 {settle + 900n} 1 {settle + 900.1n} 0)
VU_TRIP unit_trip 0 pulse(0 1 {trip_toggle_start} 100p 100p 9.9n 20n {trip_toggle_count})
VU_TOP unit_top 0 pulse(0 1 {settle + 2210n} 100p 100p 9.9n 20n 4)
VU_LOW unit_low 0 pulse(0 1 {settle + 3000n} 100p 100p 9.9n 20n 5)
* The inverters invert, so their inputs take the complement.
BSOURCE toggle 0 v=v(vddl)*(1-v(unit_hold)-v(unit_trip)-v(unit_top)-v(unit_low))

* inputs through VDDL inverters, all eight switching together
XD0 in0 toggle vddl 0 sg13g2_inv_4
XD1 in1 toggle vddl 0 sg13g2_inv_4
XD2 in2 toggle vddl 0 sg13g2_inv_4
XD3 in3 toggle vddl 0 sg13g2_inv_4
XD4 in4 toggle vddl 0 sg13g2_inv_4
XD5 in5 toggle vddl 0 sg13g2_inv_4
XD6 in6 toggle vddl 0 sg13g2_inv_4
XD7 in7 toggle vddl 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
* run a copy of this deck that saves the MOS terminals only
* ngspice takes a save list only from the deck that it loads, so the list, made from this run's own
* netlist, goes into a copy, and the copy's pass through this section runs the transient.
if $?terminals_saved
  tran 2n 11720n 0 20n
  write waves.raw
else
  set terminals_saved
  shell env PYTHONPATH=$ROOT python3 -m measure.saves run.sp saved.sp --also in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 vddl vddh valid iso
  source saved.sp
end
.endc
.end
