Guelift release of isolation with every input low

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include loads.inc

* solver
* Tighten the truncation error a little: at the default, two mismatch runs at ss_cold, VDDH 1.08 V, stopped with
* "timestep too small" as the delayed BOOST snapped high in the power-up; trtol=5 costs about a tenth more time
* there, where trtol=1 doubled the power-up's time points.
.option trtol=5

* The release comes after the power-up and 10 us of settling, as in the other bank benches
.param release_start=10u
.csparam release_time={release_start}
.csparam vddh_level={vdd}
.csparam stop_time={release_start + 80n}

* Supplies from 0 V
* Raise both supplies from 0 V, because the operating point with them up failed in 1 of 24 mismatch runs at tt
* and took source stepping in half of the others.
VH vddh 0 pwl(0 0 40n {vdd})
VHB vddh_bench 0 pwl(0 0 40n {vdd})
VL vddl 0 pwl(0 0 50n 0 150n {vddl})

* Inputs low, each from an inv_4 in VDDL whose input sits at VDDL
XD0 in0 vddl vddl 0 sg13g2_inv_4
XD1 in1 vddl vddl 0 sg13g2_inv_4
XD2 in2 vddl vddl 0 sg13g2_inv_4
XD3 in3 vddl vddl 0 sg13g2_inv_4
XD4 in4 vddl vddl 0 sg13g2_inv_4
XD5 in5 vddl vddl 0 sg13g2_inv_4
XD6 in6 vddl vddl 0 sg13g2_inv_4
XD7 in7 vddl vddl 0 sg13g2_inv_4

* Isolation, released through two VDDH inverters with a 100 ps edge at the first
VISO iso_source 0 pwl(0 {vdd} {release_start} {vdd} {release_start + 0.1n} 0)
XI1 iso_between iso_source vddh_bench 0 sg13g2_inv_1
XI2 iso iso_between vddh_bench 0 sg13g2_inv_1

* Bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
* Cap the step at 200 ns, because the release and the power-up set their own steps
tran 1n $&stop_time 0 200n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso) v(xdut.en) v(xdut.xl0.n1) v(xdut.xl1.n1) v(xdut.xl2.n1) v(xdut.xl3.n1) v(xdut.xl4.n1) v(xdut.xl5.n1) v(xdut.xl6.n1) v(xdut.xl7.n1)

* Time EN's rise from the release
* EN is VALID AND NOT ISO, so a run in which VALID is low finds no rise, and the failed measure voids it.
let half_h = $&vddh_level/2
meas tran t_enable when v(xdut.en)=$&half_h rise=1
let enable_ns = (t_enable - $&release_time)*1e9
echo "enable_ns = $&enable_ns"

* Print the lowest N1 of the eight lanes after the release
meas tran n1_low0 min v(xdut.xl0.n1) from=$&release_time
meas tran n1_low1 min v(xdut.xl1.n1) from=$&release_time
meas tran n1_low2 min v(xdut.xl2.n1) from=$&release_time
meas tran n1_low3 min v(xdut.xl3.n1) from=$&release_time
meas tran n1_low4 min v(xdut.xl4.n1) from=$&release_time
meas tran n1_low5 min v(xdut.xl5.n1) from=$&release_time
meas tran n1_low6 min v(xdut.xl6.n1) from=$&release_time
meas tran n1_low7 min v(xdut.xl7.n1) from=$&release_time
let n1_low = min(min(min(n1_low0, n1_low1), min(n1_low2, n1_low3)), min(min(n1_low4, n1_low5), min(n1_low6, n1_low7)))
echo "n1_low_v = $&n1_low"
.endc
.end
