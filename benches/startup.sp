* Detector start-up

.include ../ip/gl_detector.sp

* Supplies
* VDDH rises from 0 V in 10 us, and VDDL stays at its row value throughout.
vvddh vddh 0 pwl(0 0 10u {vdd})
vload vload 0 pwl(0 0 10u {vdd})
vvddl vddl_source 0 {vddl}
rsource vddl_source vddl 1k

xdut vddl valid boost vddh 0 gl_detector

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

* Solver charge tolerance
* The default 10 fC lets the step control miss edges on fF nodes, and some runs then stopped with a timestep too small.
.option chgtol=1e-15

.csparam half={vdd/2}
.csparam expect_high={vddl > 0.6}
.csparam t90={9u}

.control
save v(vddh) v(valid)

* Start every node at 0 V and run 20 us past 90% of VDDH
tran 20n 29u uic

* Find the last instant at which VALID is wrong
if expect_high gt 0
  let wrong = v(valid) lt half
else
  let wrong = v(valid) gt half
end
let wrong_until = vecmax(wrong * time)

* VALID wrong at the end of the run reads as the whole window, which fails
let settle = wrong_until - t90
if settle lt 0
  let settle = 0
end
let settle_us = settle * 1e6
echo "settle_us = $&settle_us"
.endc

.end
