Guelift lane delay just above the BOOST trip

.include ../ip/gl_lane.sp
.include ../ip/gl_bias.sp

* solver
* Tighten the truncation error, as in the delay bench.
.option trtol=1

* search run, then delay run
* The search run ramps VDDL slowly through the BOOST trip with the input low. The delay run sets VDDL
* 20 mV above the trip that the search found, where BOOST is low and the offset is cut.
.param search=1
.param settle=8u
.param ramp_low={0.55*vdd}
.param ramp_high={0.72*vdd}
.param ramp_rate=0.05
.param ramp_end={200n + (ramp_high - ramp_low)/ramp_rate*1u}
.csparam search_stop={settle + ramp_end + 100n}
.csparam run_start={settle}
.csparam run_stop={settle + 1100n}
.csparam half_vddh={vdd/2}
.csparam vddh_level={vdd}

* supplies from 0 V
* Both runs raise VDDH and VDDL from 0 V and wait for the detector's start-up, because the operating point
* with the supplies up stopped with "timestep too small" at ss_cold.
VH vddh 0 pwl(0 0 40n {vdd})
VHB vddh_bench 0 pwl(0 0 40n {vdd})
VL vddl 0 pwl(0 0 40n {search*ramp_low + (1 - search)*vddl} {settle + 200n} {search*ramp_low + (1 - search)*vddl}
+ {settle + ramp_end} {search*ramp_high + (1 - search)*vddl})

* detector and bias, with BOOST from the detector as in the bank
XDET vddl valid boost vddh 0 pbias nbias vcasp gl_detector
XBIAS pbl vx vgp vddh 0 nbias boost valid pre gl_bias
XWB boost 0 cparasitic c=25f

* enable
VEN en_src 0 pwl(0 0 40n {vdd})
XEN en en_src vddh_bench 0 sg13g2_buf_1

* input, held high in the search run; in the delay run three 10 ns pulses, then 500 ns holds high and low
VSRC src 0 pwl(0 {vddl*(1 - search)} {settle + 20n} {vddl*(1 - search)} {settle + 20.1n} 0 {settle + 30n} 0
+ {settle + 30.1n} {vddl*(1 - search)} {settle + 40n} {vddl*(1 - search)} {settle + 40.1n} 0 {settle + 50n} 0
+ {settle + 50.1n} {vddl*(1 - search)} {settle + 60n} {vddl*(1 - search)} {settle + 60.1n} 0 {settle + 70n} 0
+ {settle + 70.1n} {vddl*(1 - search)} {settle + 80n} {vddl*(1 - search)} {settle + 80.1n} 0 {settle + 580n} 0
+ {settle + 580.1n} {vddl*(1 - search)} {settle + 1080n} {vddl*(1 - search)} {settle + 1080.1n} 0)
XDRV in src vddl 0 sg13g2_inv_4

* lane under test and its load
XDUT in en valid boost out vddl vddh 0 pbl vx vgp vcasp pre gl_lane
XLD load out vddh_bench 0 sg13g2_buf_1
XWO out 0 cparasitic c=20f

.control
* find the BOOST trip on a slow VDDL ramp
* A failed meas keeps the value that it had, so the trip starts out negative.
save v(vddl) v(boost)
* Cap the step at 50 ns, 2.5 mV of the ramp, because BOOST's edge sets its own steps
tran 5n $&search_stop 0 50n
let trip_v = -1
let before = $&run_start + 150n
meas tran boost_before find v(boost) at=$&before
meas tran trip_v find v(vddl) when v(boost)=$&half_vddh fall=1 td=$&before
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

* Keep the input's half swing as a variable, because the next run opens a new plot
let half = point_v/2
set half_l = "$&half"

* time the edges 20 mV above the trip
alterparam vddl = $&point_v
alterparam search = 0
reset
save v(in) v(out) v(boost) v(xdut.ga) v(xdut.gp) v(xdut.n1)
* Cap the step at 20 ns, as in the delay bench
tran 1n $&run_stop 0 20n
let boost_during = 2*$&vddh_level
meas tran boost_during max v(boost) from=$&run_start to=$&run_stop
if boost_during gt $&half_vddh
  echo "error: BOOST rose during the delay run, so the point is not above the trip"
  quit
end

* Time every edge from the input at half VDDL to the output at half VDDH
* Rising edges 2 to 5 and falling edges 1 to 4 are the periodic ones and the two after holds.
let half_h = $&vddh_level/2
let missing = 0
let worst_rise = 0
let worst_fall = 0
foreach edge 2 3 4 5
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$half_l rise=$edge
  meas tran t_out when v(out)=$&half_h rise=1 td=$&t_in
  if t_in lt 0 or t_out lt t_in
    let missing = missing + 1
  else
    let worst_rise = max(worst_rise, t_out - t_in)
  end
end
foreach edge 1 2 3 4
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=$half_l fall=$edge
  meas tran t_out when v(out)=$&half_h fall=1 td=$&t_in
  if t_in lt 0 or t_out lt t_in
    let missing = missing + 1
  else
    let worst_fall = max(worst_fall, t_out - t_in)
  end
end

* Print the figures
if missing eq 0
  let rise_ns = worst_rise*1e9
  let fall_ns = worst_fall*1e9
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
else
  echo "error: the lane missed $&missing edges 20 mV above the BOOST trip"
end
.endc
.end
