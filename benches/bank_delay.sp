Guelift release and bank delay with eight lanes switching together

.include ../ip/gl_bank.sp
.include ../ip/gl_bias.sp
.include loads.inc

* solver
* Keep the project's solver and truncation error, as the release bench does. trtol=1 read the falling delays 0.05
* to 0.07 ns longer and doubled the run's time (six samples at fs_hot, VDDH 1.08 V, before the CI run of commit 8e487a7).

* Power up, settle for 10 us and release the isolation with every input low; the inputs then stay low for 1 us
* The release_low row reads the outputs from 100 ns before the release to 10 ns before the pulses.
.param release_start=10u
.param pulses_start={release_start + 1u}
.csparam release_time={release_start}
.csparam pulses_time={pulses_start}
.csparam stop_time={pulses_start + 100n}
.csparam vddh_level={vdd}

* Supplies from 0 V
VH vddh 0 pwl(0 0 40n {vdd})
VHB vddh_bench 0 pwl(0 0 40n {vdd})
VL vddl 0 pwl(0 0 50n 0 150n {vddl})

* Four 10 ns pulses on every input at once
* The source drives each inv_4's input, so it is high while the inputs are low, and it rises with VDDL, so that the
* inputs are held low through the power-up by a driver whose input sits at VDDL.
VSRC src 0 pwl(0 0 50n 0 150n {vddl} {pulses_start} {vddl} {pulses_start + 0.1n} 0
+ {pulses_start + 10n} 0 {pulses_start + 10.1n} {vddl} {pulses_start + 20n} {vddl} {pulses_start + 20.1n} 0
+ {pulses_start + 30n} 0 {pulses_start + 30.1n} {vddl} {pulses_start + 40n} {vddl} {pulses_start + 40.1n} 0
+ {pulses_start + 50n} 0 {pulses_start + 50.1n} {vddl} {pulses_start + 60n} {vddl} {pulses_start + 60.1n} 0
+ {pulses_start + 70n} 0 {pulses_start + 70.1n} {vddl})

* Inputs, an inv_4 in VDDL on each
XD0 in0 src vddl 0 sg13g2_inv_4
XD1 in1 src vddl 0 sg13g2_inv_4
XD2 in2 src vddl 0 sg13g2_inv_4
XD3 in3 src vddl 0 sg13g2_inv_4
XD4 in4 src vddl 0 sg13g2_inv_4
XD5 in5 src vddl 0 sg13g2_inv_4
XD6 in6 src vddl 0 sg13g2_inv_4
XD7 in7 src vddl 0 sg13g2_inv_4

* Isolation, released through two VDDH inverters with a 100 ps edge at the first
VISO iso_source 0 pwl(0 {vdd} {release_start} {vdd} {release_start + 0.1n} 0)
XI1 iso_between iso_source vddh_bench 0 sg13g2_inv_1
XI2 iso iso_between vddh_bench 0 sg13g2_inv_1

* Bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank

.control
* Cap the step at 200 ns, because the power-up, the release and the pulses set their own steps
tran 1n $&stop_time 0 200n
write waves.raw v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(vddl) v(vddh) v(valid) v(iso) v(xdut.en) v(xdut.vx) v(xdut.vgp) v(xdut.pbl) v(xdut.xl0.gp) v(xdut.xl0.ga) v(xdut.xl0.n1) v(xdut.xl0.n2) v(xdut.xl0.outb)

* Time EN's rise from the release
* EN is VALID AND NOT ISO, so a run in which VALID is low finds no rise, and the failed measure voids it.
let half_h = $&vddh_level/2
meas tran t_enable when v(xdut.en)=$&half_h rise=1
let enable_ns = (t_enable - $&release_time)*1e9
echo "enable_ns = $&enable_ns"

* Print the lowest N1 of the eight lanes between the release and the pulses
let hold_end = $&pulses_time - 10n
meas tran n1_low0 min v(xdut.xl0.n1) from=$&release_time to=$&hold_end
meas tran n1_low1 min v(xdut.xl1.n1) from=$&release_time to=$&hold_end
meas tran n1_low2 min v(xdut.xl2.n1) from=$&release_time to=$&hold_end
meas tran n1_low3 min v(xdut.xl3.n1) from=$&release_time to=$&hold_end
meas tran n1_low4 min v(xdut.xl4.n1) from=$&release_time to=$&hold_end
meas tran n1_low5 min v(xdut.xl5.n1) from=$&release_time to=$&hold_end
meas tran n1_low6 min v(xdut.xl6.n1) from=$&release_time to=$&hold_end
meas tran n1_low7 min v(xdut.xl7.n1) from=$&release_time to=$&hold_end
let n1_low = min(min(min(n1_low0, n1_low1), min(n1_low2, n1_low3)), min(min(n1_low4, n1_low5), min(n1_low6, n1_low7)))
echo "n1_low_v = $&n1_low"

* Measure the shared lines' largest move over the pulses
let before = $&pulses_time - 1n
let after = $&pulses_time + 80n
meas tran vx_rest find v(xdut.vx) at=$&before
meas tran vx_peak max v(xdut.vx) from=$&before to=$&after
meas tran vgp_rest find v(xdut.vgp) at=$&before
meas tran vgp_peak max v(xdut.vgp) from=$&before to=$&after
meas tran pbl_rest find v(xdut.pbl) at=$&before
meas tran pbl_peak max v(xdut.pbl) from=$&before to=$&after
let vx_move = (vx_peak - vx_rest)*1e3
let vgp_move = (vgp_peak - vgp_rest)*1e3
let pbl_move = (pbl_peak - pbl_rest)*1e3

* Print the lines' moves
echo "vx_move_mv = $&vx_move"
echo "vgp_move_mv = $&vgp_move"
echo "pbl_move_mv = $&pbl_move"
.endc
.end
