Guelift isolated lane current

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include loads.inc

.csparam vddh_level={vdd}
.csparam vddl_level={vddl}

* supplies, with the bench drivers and loads on their own rails
* The input drivers have their own VDDL source, so VL carries the bank's VDDL current alone.
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 {vddl}
VLB vddl_bench 0 {vddl}

* isolation held for the whole run
VISO iso_src 0 {vdd}
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* inputs high for 2 us, then low
VU unit 0 pwl(0 0 2u 0 2.0001u {vddl})
XD0 in0 unit vddl_bench 0 sg13g2_inv_4
XD1 in1 unit vddl_bench 0 sg13g2_inv_4
XD2 in2 unit vddl_bench 0 sg13g2_inv_4
XD3 in3 unit vddl_bench 0 sg13g2_inv_4
XD4 in4 unit vddl_bench 0 sg13g2_inv_4
XD5 in5 unit vddl_bench 0 sg13g2_inv_4
XD6 in6 unit vddl_bench 0 sg13g2_inv_4
XD7 in7 unit vddl_bench 0 sg13g2_inv_4

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
tran 5n 4u

* average both supply currents over the last 0.5 us of each input state
meas tran vddl_high avg i(VL) from=1.5u to=2u
meas tran vddh_high avg i(VH) from=1.5u to=2u
meas tran vddl_low avg i(VL) from=3.5u to=4u
meas tran vddh_low avg i(VH) from=3.5u to=4u

* check the state the currents belong to
meas tran iso_level find v(iso) at=4u
meas tran in_high_level find v(in0) at=2u
meas tran in_low_level find v(in0) at=4u
meas tran out_high_input max v(out0) from=1.5u to=2u
meas tran out_low_input max v(out3) from=3.5u to=4u
let isolated = (iso_level gt 0.9*$&vddh_level) * (out_high_input lt 0.1*$&vddh_level) * (out_low_input lt 0.1*$&vddh_level)
let driven = (in_high_level gt 0.9*$&vddl_level) * (in_low_level lt 0.1*$&vddl_level)

* print the currents per lane
* The VDDH figures are the bank's current over eight, so they include an eighth of the detector's.
let iddl_high_na = abs(vddl_high)*1e9/8
let iddl_low_na = abs(vddl_low)*1e9/8
let iddh_high_na = abs(vddh_high)*1e9/8
let iddh_low_na = abs(vddh_low)*1e9/8
if isolated * driven gt 0.5
  echo "iddl_high_na = $&iddl_high_na"
  echo "iddl_low_na = $&iddl_low_na"
  echo "iddh_high_na = $&iddh_high_na"
  echo "iddh_low_na = $&iddh_low_na"
else
  echo "error: the lanes were not isolated with their inputs driven high and then low"
end
.endc
.end
