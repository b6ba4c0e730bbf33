* Bank output loads, a buf_1 input and 20 fF of wire each

XLD0 load0 out0 vddh_bench 0 sg13g2_buf_1
XLD1 load1 out1 vddh_bench 0 sg13g2_buf_1
XLD2 load2 out2 vddh_bench 0 sg13g2_buf_1
XLD3 load3 out3 vddh_bench 0 sg13g2_buf_1
XLD4 load4 out4 vddh_bench 0 sg13g2_buf_1
XLD5 load5 out5 vddh_bench 0 sg13g2_buf_1
XLD6 load6 out6 vddh_bench 0 sg13g2_buf_1
XLD7 load7 out7 vddh_bench 0 sg13g2_buf_1
XWO0 out0 0 cparasitic c=20f
XWO1 out1 0 cparasitic c=20f
XWO2 out2 0 cparasitic c=20f
XWO3 out3 0 cparasitic c=20f
XWO4 out4 0 cparasitic c=20f
XWO5 out5 0 cparasitic c=20f
XWO6 out6 0 cparasitic c=20f
XWO7 out7 0 cparasitic c=20f
