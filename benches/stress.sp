Guelift device stress

.include ../ip/gl_bank.sp

* VDDL swept 0 to 1.2 V and back at 1 V/us with the lanes live, then raised in 100 ns under
* isolation, released and collapsed in 10 ns
VH vddh 0 {vdd}
VHB vddh_bench 0 {vdd}
VL vddl 0 pwl(0 0 50n 0 1250n 1.2 1450n 1.2 2650n 0 2700n 0 2800n 1.2 3200n 1.2 3210n 0 3400n 0)

* Hold ISO high through the fast rise and 300 ns after it, as the sequencer does after VALID, because
* the lanes are only specified live while VDDL moves at 1 V/us or slower.
VISO iso_src 0 pwl(0 0 2660n 0 2660.1n {vdd} 3100n {vdd} 3100.1n 0)
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* lanes 0 and 1 toggle in antiphase every 20 ns, the others hold a level
* Start both sources low, because a 1.2 V input on an unpowered driver stops the operating point at ss_cold.
VT0 toggle0 0 pulse(0 1.2 10n 100p 100p 19.9n 40n)
VT1 toggle1 0 pulse(0 1.2 30n 100p 100p 19.9n 40n)
XD0 in0 toggle0 vddl 0 sg13g2_inv_1
XD1 in1 toggle1 vddl 0 sg13g2_inv_1
XD2 in2 0 vddl 0 sg13g2_inv_1
XD3 in3 vddl vddl 0 sg13g2_inv_1
XD4 in4 0 vddl 0 sg13g2_inv_1
XD5 in5 vddl vddl 0 sg13g2_inv_1
XD6 in6 0 vddl 0 sg13g2_inv_1
XD7 in7 vddl vddl 0 sg13g2_inv_1

* Hint the operating point with VDDL at 0 V, where the gmin and source steps fail at ss_cold
.nodeset v(valid)=0 v(xdut.boost)={vdd} v(iso)=0

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank
.include loads.inc

.control
save all
tran 0.5n 3400n
write waves.raw
.endc
.end
