* Detector thresholds

.include ../ip/gl_detector.sp
.include ../ip/gl_bias.sp

* Supplies
* The loads have their own supply, so the VDDH source carries the detector alone.
vvddh vddh 0 {vdd}
vload vload 0 {vdd}
vlanes vlanes 0 {vdd}

* VDDL triangle
* VDDL moves at 20 mV/us through the windows that hold the thresholds, so the comparator lag adds about 3 mV, and at 200 mV/us elsewhere.
vramp ramp 0 pwl(0 0 5u 0 6.4u 0.28 18.4u 0.52 18.9u 0.62 33.9u 0.92 35.3u 1.2
+ 38.3u 1.2 39.7u 0.92 54.7u 0.62 55.2u 0.52 67.2u 0.28 68.6u 0 69u 0)
* VDDL is a supply, so it carries 1 pF of the domain's capacitance behind the 1 kohm source, a 1 ns lag. With the
* detector's gates alone on it, the pin was a 30 ps node, and runs at tt and at sf_cold (the latter under a 200 ns
* step cap since taken out) stopped there with a timestep too small, in the CI runs of commits 6051b50 and 2c1c3d1.
rsource ramp vddl 1k
cvddl_supply vddl 0 1p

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
xbias pbl vx vgp vlanes 0 nbias boost valid pre gl_bias
cbias_wire pbias 0 20f
cnbias_wire nbias 0 20f
ccasp_wire vcasp 0 20f

* Solver charge tolerance
* The default 10 fC lets the step control miss edges on fF nodes, and some runs then stopped with a timestep too small.
.option chgtol=1e-15

* solver choice
* KLU took about half the default solver's time. Leave the step to the solver's default: KLU under a 200 ns cap
* took two fifths of the time, but 2 of 160 mismatch runs stopped with a timestep too small at VALID's fall (sf_cold,
* VDDH 1.08 V, samples 2 and 6), which KLU alone and the cap alone each passed.
.option klu

.csparam half={vdd/2}

.control
save v(vddl) v(valid) v(boost) i(vvddh) i(vlanes)
tran 50n 69u

* Measure the thresholds after the start-up settling
meas tran rise_v find v(vddl) when v(valid)=$&half rise=1 td=5u
meas tran fall_v find v(vddl) when v(valid)=$&half fall=1 td=38.3u
meas tran boost_off_v find v(vddl) when v(boost)=$&half fall=1 td=5u
meas tran boost_on_v find v(vddl) when v(boost)=$&half rise=1 td=38.3u

* Measure the supply current on the VDDL 1.2 V plateau
meas tran idd_avg avg i(vvddh) from=36.5u to=38u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* Measure the lane bias block's current on the same plateau
meas tran ilanes_avg avg i(vlanes) from=36.5u to=38u
let bias_na = -ilanes_avg*1e9
echo "bias_na = $&bias_na"
.endc

.end
