Guelift lane delay

.include ../ip/gl_lane.sp
.include ../ip/gl_bias.sp

* solver choice
* KLU took about two thirds of the default solver's time per run, and found the operating point in all 24 mismatch
* runs at ss_cold with the extracted lane, where the lane of an earlier version failed it in 6.
.option klu

* solver
* Tighten the truncation error, because a step across a lane edge stopped the run at ss_cold with "timestep too small".
.option trtol=1

.csparam vddl_level={vddl}
.csparam vddh_level={vdd}

* Supplies
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 {vddl}

* Bias from the detector's reference, as in the bank
XDET vddl valid boost_detector vddh 0 pbias nbias vcasp gl_detector
XBIAS pbl vx vgp vddh 0 nbias boost_on valid pre gl_bias

* Enables, BOOST high on the main lane and low on the unboosted one
VEN en_src 0 {vdd}
XEN en en_src vddh_bench 0 sg13g2_buf_1
XBH boost_on en_src vddh_bench 0 sg13g2_buf_1
XBL boost_off 0 vddh_bench 0 sg13g2_buf_1

* Input, three 10 ns pulses, then 500 ns holds high and low
* The holds run at a coarse step, so they cost few time points.
VSRC src 0 pwl(0 {vddl} 20n {vddl} 20.1n 0 30n 0 30.1n {vddl} 40n {vddl} 40.1n 0 50n 0 50.1n {vddl}
+ 60n {vddl} 60.1n 0 70n 0 70.1n {vddl} 80n {vddl} 80.1n 0 580n 0 580.1n {vddl} 1080n {vddl} 1080.1n 0)

* Drivers, an inv_4 on each lane and an inv_1 on the reference
VSENSE in_drive in_dut 0
XDRV in_drive src vddl 0 sg13g2_inv_4
XDRU in_off src vddl 0 sg13g2_inv_4
XDR1 in_weak src vddl 0 sg13g2_inv_1

* Lanes under test
XDUT in_dut en valid boost_on out_dut vddl vddh 0 pbl vx vgp vcasp pre gl_lane
XOFF in_off en valid boost_off out_off vddl vddh 0 pbl vx vgp vcasp pre gl_lane
XWEAK in_weak en valid boost_on out_weak vddl vddh 0 pbl vx vgp vcasp pre gl_lane

* Output loads, a buf_1 input and 20 fF of wire each
XLD load out_dut vddh_bench 0 sg13g2_buf_1
XWO out_dut 0 cparasitic c=20f
XLU load_off out_off vddh_bench 0 sg13g2_buf_1
XWU out_off 0 cparasitic c=20f
XL1 load_weak out_weak vddh_bench 0 sg13g2_buf_1
XW1 out_weak 0 cparasitic c=20f

.control
* Cap the step at 20 ns, because the edges set their own steps and the holds need no finer one
tran 1n 1100n 0 20n
write waves.raw v(in_dut) v(out_dut) v(in_off) v(out_off) v(in_weak) v(out_weak) v(xdut.ga) v(xdut.gp) v(xdut.n1) v(xdut.n2) v(vddl) v(vx) v(vcasp) v(xdut.pc) v(xdut.hold) i(vsense)

* Time every edge from the input at half VDDL to the output at half VDDH
* Rising edges 2 to 5 and falling edges 1 to 4 are the periodic ones and the two after holds.
let half_l = $&vddl_level/2
let half_h = $&vddh_level/2
foreach lane dut off weak
  let missing = 0
  let worst_rise = 0
  let worst_fall = 0
  foreach edge 2 3 4 5
    let t_in = -1
    let t_out = -1
    meas tran t_in when v(in_$lane)=$&half_l rise=$edge
    meas tran t_out when v(out_$lane)=$&half_h rise=1 td=$&t_in
    if t_in lt 0 or t_out lt t_in
      let missing = missing + 1
    else
      let worst_rise = max(worst_rise, t_out - t_in)
    end
  end
  foreach edge 1 2 3 4
    let t_in = -1
    let t_out = -1
    meas tran t_in when v(in_$lane)=$&half_l fall=$edge
    meas tran t_out when v(out_$lane)=$&half_h fall=1 td=$&t_in
    if t_in lt 0 or t_out lt t_in
      let missing = missing + 1
    else
      let worst_fall = max(worst_fall, t_out - t_in)
    end
  end
  let rise_$lane = worst_rise*1e9
  let fall_$lane = worst_fall*1e9
  let missing_$lane = missing
end

* Measure the boost and the input capacitance on the last rising edge
meas tran t_last when v(in_dut)=$&half_l rise=5
let t_after = t_last + 3n
meas tran ga_peak max v(xdut.ga) from=$&t_last to=$&t_after
let boost_mv = (ga_peak - $&vddl_level)*1e3
let t_before = t_last - 3n
* Take the charge from the running integral, because meas integ misreads a window that starts inside a long step.
let input_charge = integ(i(vsense))
meas tran charge_before find input_charge at=$&t_before
meas tran charge_after find input_charge at=$&t_after
let cin_ff = (charge_after - charge_before)/$&vddl_level*1e15

* Print the figures
if missing_dut eq 0
  echo "rise_ns = $&rise_dut"
  echo "fall_ns = $&fall_dut"
else
  echo "error: the boosted lane missed $&missing_dut edges"
end
if missing_off eq 0
  echo "unboosted_rise_ns = $&rise_off"
  echo "unboosted_fall_ns = $&fall_off"
else
  echo "note: the lane with BOOST low missed $&missing_off edges"
end
if missing_weak eq 0
  echo "inv1_rise_ns = $&rise_weak"
  echo "inv1_fall_ns = $&fall_weak"
else
  echo "note: the lane driven by an inv_1 missed $&missing_weak edges"
end
echo "boost_mv = $&boost_mv"
echo "input_ff = $&cin_ff"
.endc
.end
