Guelift device stress

.include ../ip/gl_bank.sp

* VDDH raised from 0 V in 200 ns, VDDL swept 0 to 1.2 V and back at 1 V/us with the lanes live,
* then raised in 100 ns under isolation, released and collapsed in 10 ns
* Start from all supplies at 0 V, because the operating point with VDDH up and VDDL at 0 V fails at ss_cold.
VH vddh 0 pwl(0 0 200n {vdd})
VHB vddh_bench 0 pwl(0 0 200n {vdd})
VL vddl 0 pwl(0 0 350n 0 1550n 1.2 1750n 1.2 2950n 0 3000n 0 3100n 1.2 3500n 1.2 3510n 0 3700n 0)

* Hold ISO high through the fast rise and 300 ns after it, as the sequencer does after VALID, because
* the lanes are only specified live while VDDL moves at 1 V/us or slower.
VISO iso_src 0 pwl(0 0 2960n 0 2960.1n {vdd} 3400n {vdd} 3400.1n 0)
XISO iso iso_src vddh_bench 0 sg13g2_buf_1

* lanes 0 and 1 toggle in antiphase every 20 ns, the others hold a level
* Start both sources low, because a 1.2 V input on an unpowered driver stops the operating point at ss_cold.
VT0 toggle0 0 pulse(0 1.2 310n 100p 100p 19.9n 40n)
VT1 toggle1 0 pulse(0 1.2 330n 100p 100p 19.9n 40n)
XD0 in0 toggle0 vddl 0 sg13g2_inv_1
XD1 in1 toggle1 vddl 0 sg13g2_inv_1
XD2 in2 0 vddl 0 sg13g2_inv_1
XD3 in3 vddl vddl 0 sg13g2_inv_1
XD4 in4 0 vddl 0 sg13g2_inv_1
XD5 in5 vddl vddl 0 sg13g2_inv_1
XD6 in6 0 vddl 0 sg13g2_inv_1
XD7 in7 vddl vddl 0 sg13g2_inv_1

* bank under test
XDUT in0 in1 in2 in3 in4 in5 in6 in7 iso out0 out1 out2 out3 out4 out5 out6 out7 valid vddl vddh 0 gl_bank
.include loads.inc

.control
save all
tran 0.5n 3700n
write waves.raw
.endc
.end
