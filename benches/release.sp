Guelift release of isolation with every input low

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include loads.inc

* solver
* Tighten the truncation error, as the other bank benches do, because a latch node that dips within one long
* step would hide the pulse that this bench looks for.
.option trtol=1

.param release_start=20n
.csparam release_time={release_start}
.csparam vddh_level={vdd}
.csparam stop_time={release_start + 80n}

* Supplies, steady from the operating point
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 {vddl}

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
* Cap the step at 1 ns, because the operating point is quiet and the release sets its own steps
tran 0.1n $&stop_time 0 1n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso) v(xdut.en) v(xdut.xl0.n1) v(xdut.xl1.n1) v(xdut.xl2.n1) v(xdut.xl3.n1) v(xdut.xl4.n1) v(xdut.xl5.n1) v(xdut.xl6.n1) v(xdut.xl7.n1)

* Time EN's rise from the release
* EN is VALID AND NOT ISO, so a run in which VALID is low finds no rise, and the failed measure voids it.
let half_h = $&vddh_level/2
meas tran t_enable when v(xdut.en)=$&half_h rise=1
let enable_ns = (t_enable - $&release_time)*1e9
echo "enable_ns = $&enable_ns"

* Print the lowest N1 of the eight lanes after the release
let n1_low = vecmin(v(xdut.xl0.n1))
let n1_low = min(n1_low, vecmin(v(xdut.xl1.n1)))
let n1_low = min(n1_low, vecmin(v(xdut.xl2.n1)))
let n1_low = min(n1_low, vecmin(v(xdut.xl3.n1)))
let n1_low = min(n1_low, vecmin(v(xdut.xl4.n1)))
let n1_low = min(n1_low, vecmin(v(xdut.xl5.n1)))
let n1_low = min(n1_low, vecmin(v(xdut.xl6.n1)))
let n1_low = min(n1_low, vecmin(v(xdut.xl7.n1)))
echo "n1_low_v = $&n1_low"
.endc
.end
