Guelift lane static current

.include ../ip/gl_lane.sp
.include ../ip/gl_bias.sp

* solver choice
* KLU is 1.8 times faster on the delay bench with the same figures.
.option klu

.csparam vddh_level={vdd}

* supplies, one VDDH source for each lane under test and one for the bench
VHH vddh_high 0 {vdd}
VHL vddh_low 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 {vddl}

* detector and lane bias on the bench's VDDH, so only the lanes' own current is measured
XDET vddl valid boost vddh_bench 0 pbias nbias vcasp gl_detector
XBIAS pbl vx vgp vddh_bench 0 nbias boost valid pre gl_bias

* enable after a clear
VEN en_src 0 pwl(0 0 5n 0 5.1n {vdd})
XEN en en_src vddh_bench 0 sg13g2_buf_1

* inputs through inv_4 drivers from VDDL, one held high and one low
XDH in_high 0 vddl 0 sg13g2_inv_4
XDL in_low vddl vddl 0 sg13g2_inv_4

* lanes under test
XHIGH in_high en valid boost out_high vddl vddh_high 0 pbl vx vgp vcasp pre gl_lane
XLOW in_low en valid boost out_low vddl vddh_low 0 pbl vx vgp vcasp pre gl_lane

* output loads
XLH load_high out_high vddh_bench 0 sg13g2_buf_1
XWH out_high 0 cparasitic c=20f
XLL load_low out_low vddh_bench 0 sg13g2_buf_1
XWL out_low 0 cparasitic c=20f

.control
tran 1n 400n

* average the supply currents once the lanes have settled
meas tran i_high avg i(VHH) from=300n to=400n
meas tran i_low avg i(VHL) from=300n to=400n
meas tran out_high_level find v(out_high) at=400n
meas tran out_low_level find v(out_low) at=400n

* print the figures
let idd_high_na = -i_high*1e9
let idd_low_na = -i_low*1e9
let high_ok = out_high_level gt 0.9*$&vddh_level
let low_ok = out_low_level lt 0.1*$&vddh_level
if high_ok * low_ok gt 0.5
  echo "idd_high_na = $&idd_high_na"
  echo "idd_low_na = $&idd_low_na"
else
  echo "error: a lane output did not settle to its input's level"
end
.endc
.end
