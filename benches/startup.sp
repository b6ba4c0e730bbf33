* Detector start-up

.include ../ip/gl_detector.sp
.include ../ip/gl_bias.sp
.include ../ip/gl_lane.sp

* solver choice
* KLU is 1.8 times faster on the delay bench with the same figures.
.option klu

* Supplies
* VDDH rises from 0 V in 10 us, and VDDL stays at its row value throughout.
vvddh vddh 0 dc {vdd} pwl(0 0 10u {vdd})
vload vload 0 dc {vdd} pwl(0 0 10u {vdd})
vvddl vddl_source 0 {vddl}
rsource vddl_source vddl 1k

xdut vddl valid boost vddh 0 pbias nbias vcasp gl_detector

* VALID load
xvload vload_y valid vload 0 sg13g2_inv_1
cvalid_wire valid 0 10f

* BOOST load, eight lanes
xbload1 bload_y1 boost vload 0 sg13g2_inv_1
xbload2 bload_y2 boost vload 0 sg13g2_inv_1
xbload3 bload_y3 boost vload 0 sg13g2_inv_1
xbload4 bload_y4 boost vload 0 sg13g2_inv_1
xbload5 bload_y5 boost vload 0 sg13g2_inv_1
xbload6 bload_y6 boost vload 0 sg13g2_inv_1
xbload7 bload_y7 boost vload 0 sg13g2_inv_1
xbload8 bload_y8 boost vload 0 sg13g2_inv_1
cboost_wire boost 0 30f

* Lane bias
* The bias block loads the reference as the bank does, and its lines settle with it.
xbias pbl vx vgp vddh 0 nbias boost valid pre gl_bias
cbias_wire pbias 0 20f
cnbias_wire nbias 0 20f
ccasp_wire vcasp 0 20f

* Eight lanes on the bias lines, isolated as the sequencer holds them at power-up
* Their source gates make up most of the lines' capacitance, so the lines settle with them.
vlane_en lane_en 0 0
vlane_in lane_in 0 0
xlane0 lane_in lane_en valid boost lane_out0 vddl vddh 0 pbl vx vgp vcasp pre gl_lane
xlane1 lane_in lane_en valid boost lane_out1 vddl vddh 0 pbl vx vgp vcasp pre gl_lane
xlane2 lane_in lane_en valid boost lane_out2 vddl vddh 0 pbl vx vgp vcasp pre gl_lane
xlane3 lane_in lane_en valid boost lane_out3 vddl vddh 0 pbl vx vgp vcasp pre gl_lane
xlane4 lane_in lane_en valid boost lane_out4 vddl vddh 0 pbl vx vgp vcasp pre gl_lane
xlane5 lane_in lane_en valid boost lane_out5 vddl vddh 0 pbl vx vgp vcasp pre gl_lane
xlane6 lane_in lane_en valid boost lane_out6 vddl vddh 0 pbl vx vgp vcasp pre gl_lane
xlane7 lane_in lane_en valid boost lane_out7 vddl vddh 0 pbl vx vgp vcasp pre gl_lane
cpre_wire pre 0 25f

* Solver charge tolerance
* The default 10 fC lets the step control miss edges on fF nodes, and some runs then stopped with a timestep too small.
.option chgtol=1e-15

.csparam half={vdd/2}
.csparam expect_high={vddl > 0.6}
.csparam t90={9u}

.control
save v(vddh) v(valid) v(boost) v(pbias) v(nbias) v(vcasp) v(pbl) v(vx) v(vgp)

* Take the settled levels from the operating point at the final supplies
* The levels at the end of the run would hide a line that still drifts by a mV a microsecond, as PBL did at ff_hot.
op
let op_pbias = v(pbias)
let op_nbias = v(nbias)
let op_vcasp = v(vcasp)
let op_pbl = v(pbl)
let op_vx = v(vx)
let op_vgp = v(vgp)
set pbias_dc = "$&op_pbias"
set nbias_dc = "$&op_nbias"
set vcasp_dc = "$&op_vcasp"
set pbl_dc = "$&op_pbl"
set vx_dc = "$&op_vx"
set vgp_dc = "$&op_vgp"
echo "operating point: pbl $pbl_dc vx $vx_dc vgp $vgp_dc nbias $nbias_dc"

* Start every node at 0 V and run 20 us past 90% of VDDH
tran 20n 29u uic
let last = length(time) - 1
let pbias_end = $pbias_dc
let nbias_end = $nbias_dc
let vcasp_end = $vcasp_dc
let pbl_end = $pbl_dc
let vx_end = $vx_dc
let vgp_end = $vgp_dc

* Mark VALID and BOOST wrong
* BOOST is right high with VDDL at 0 V, which also catches a reference that never started.
if expect_high gt 0
  let valid_wrong = v(valid) lt half
  let boost_wrong = v(boost) gt half
else
  let valid_wrong = v(valid) gt half
  let boost_wrong = v(boost) lt half
end

* Mark the bias lines and the cascode tap unsettled
* The reference lines set currents exponentially, so they must be within 2 mV. The lane bias lines settle through
* nA diodes onto their decoupling, so they count within 10 mV, a third more offset current at worst; the tap within 1%.
let bias_wrong = (abs(v(pbias) - pbias_end) gt 2m) + (abs(v(nbias) - nbias_end) gt 2m)
let lane_bias_wrong = (abs(v(pbl) - pbl_end) gt 10m) + (abs(v(vx) - vx_end) gt 10m) + (abs(v(vgp) - vgp_end) gt 10m)
let tap_wrong = abs(v(vcasp) - vcasp_end) gt 0.01*vcasp_end
let wrong = (valid_wrong + boost_wrong + bias_wrong + lane_bias_wrong + tap_wrong) gt 0

* Find the last instant at which anything is wrong
* An output wrong at the end of the run reads as the whole window, which fails.
let wrong_until = vecmax(wrong * time)
let settle = wrong_until - t90
if settle lt 0
  let settle = 0
end
let settle_us = settle * 1e6
echo "settle_us = $&settle_us"

* Report the outputs while the reference starts
* The reference counts as started once NBIAS is within 20% of its settled level.
let unbiased = v(nbias) lt 0.8*nbias_end
let ref_on_us = vecmax(unbiased * time) * 1e6
let valid_unbiased_v = vecmax(unbiased * v(valid))
let boost_unbiased_v = vecmax(unbiased * v(boost))
echo "ref_on_us = $&ref_on_us"
echo "valid_unbiased_v = $&valid_unbiased_v"
echo "boost_unbiased_v = $&boost_unbiased_v"

* Report the highest level of the output that must stay low, and VDDH there
if expect_high gt 0
  let boost_peak_v = vecmax(v(boost))
  let boost_peak_vddh_v = vecmax((v(boost) ge boost_peak_v) * v(vddh))
  echo "boost_peak_v = $&boost_peak_v"
  echo "boost_peak_vddh_v = $&boost_peak_vddh_v"
else
  let valid_peak_v = vecmax(v(valid))
  let valid_peak_vddh_v = vecmax((v(valid) ge valid_peak_v) * v(vddh))
  echo "valid_peak_v = $&valid_peak_v"
  echo "valid_peak_vddh_v = $&valid_peak_vddh_v"
end
* Report the settled bias
echo "nbias_v = $&nbias_end"
let pbias_drop_v = v(vddh)[last] - pbias_end
echo "pbias_drop_v = $&pbias_drop_v"
.endc

.end
