Guelift bank pattern just above the BOOST trip

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include patterns.inc
.include loads.inc

* solver
* Tighten the truncation error, because a latch flipping within one long step stopped runs at tt
* with "timestep too small", whatever the step cap.
.option trtol=1

* search run, then pattern run
* The search run ramps VDDL slowly through the BOOST trip with the lanes isolated and the patterns
* held back. The pattern run sets VDDL 20 mV above the trip that the search found.
.param search=1
.param settle=8u
.param pattern_delay={settle + search*1}
.param ramp_low={0.55*vdd}
.param ramp_high={0.72*vdd}
.param ramp_rate=0.05
.param ramp_end={200n + (ramp_high - ramp_low)/ramp_rate*1u}
.csparam search_stop={settle + ramp_end + 100n}
.csparam run_start={settle}
.csparam half_vddh={vdd/2}
.csparam vddh_level={vdd}

* supplies from 0 V, with the bench drivers on their own VDDH
* Both runs raise VDDH and VDDL from 0 V and wait 8 us for the detector's start-up, because the operating point
* with the supplies up failed at ss_cold with the drawn lanes.
VH vddh 0 pwl(0 0 40n {vdd})
VHB vddh_bench 0 pwl(0 0 40n {vdd})
VL vddl 0 pwl(0 0 40n {search*ramp_low + (1 - search)*vddl} {settle + 200n} {search*ramp_low + (1 - search)*vddl}
+ {settle + ramp_end} {search*ramp_high + (1 - search)*vddl})

* isolation held for the first 20 ns of the pattern run, and for the whole search run
VISO iso_src 0 pwl(0 {vdd} {settle + 20n} {vdd} {settle + 20.1n} {search*vdd})
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* inputs through VDDL inverters
XD0 in0 pattern0 vddl 0 sg13g2_inv_4
XD1 in1 pattern1 vddl 0 sg13g2_inv_4
XD2 in2 pattern2 vddl 0 sg13g2_inv_4
XD3 in3 pattern3 vddl 0 sg13g2_inv_4
XD4 in4 pattern4 vddl 0 sg13g2_inv_4
XD5 in5 pattern5 vddl 0 sg13g2_inv_4
XD6 in6 pattern6 vddl 0 sg13g2_inv_4
XD7 in7 pattern7 vddl 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
* find the BOOST trip on a slow VDDL ramp
* A failed meas keeps the value that it had, so the trip starts out negative.
save v(vddl) v(xdut.boost)
tran 5n $&search_stop 0 50n
let trip_v = -1
let before = run_start + 150n
meas tran boost_before find v(xdut.boost) at=$&before
meas tran trip_v find v(vddl) when v(xdut.boost)=$&half_vddh fall=1 td=$&before
if boost_before lt $&half_vddh
  echo "error: BOOST is low below the ramp, so the trip cannot be found"
  quit
end
if trip_v lt 0
  echo "error: BOOST does not fall on the ramp, so the trip was not found"
  quit
end
let point_v = trip_v + 0.02
echo "trip_v = $&trip_v"
echo "point_v = $&point_v"

* run the pattern 20 mV above the trip
alterparam vddl = $&point_v
alterparam search = 0
reset
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
save v(vddl) v(vddh) v(valid) v(iso) v(xdut.boost)
* Keep the times as variables, because the run opens a new plot
let run_stop = run_start + pattern_stop
let run_release = run_start + 20n
set stop_time = "$&run_stop"
set release_time = "$&run_release"
* Loosen the relative tolerance to 1e-3 and cap the step at 200 ns, as in the pattern bench
* The search keeps 1e-4, so the trip and the point 20 mV above it are found as before.
option reltol=1e-3
tran 5n $stop_time 0 200n
let boost_during = 2*$&vddh_level
meas tran boost_during max v(xdut.boost) from=$release_time to=$stop_time
if boost_during gt $&half_vddh
  echo "error: BOOST rose during the pattern run, so the point is not above the trip"
  quit
end
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso)
.endc
.end
