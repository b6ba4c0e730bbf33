* Sequencer with its clock and reset

* 50 MHz digital bench clock, straight into the logic
VCC clock_control 0 1
ACLK clock_control clk bench_clock
.model bench_clock d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p)

* reset pulse with a real edge, released as the live phase starts
* Each deck drives sleep_req itself. live_start comes from live_phase.inc.
VRST rst_n 0 pwl(0 0 {live_start + 30n} 0 {live_start + 30.1n} {vdd})

XSEQ clk rst_n sleep_req valid iso sleep_ack ready vddh 0 gl_sequencer_cosim vddh_level={vdd}
