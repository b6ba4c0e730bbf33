* Guelift sequencer co-simulation cell, Verilator build

* The bank benches take this cell in place of ip/gl_sequencer_cosim.sp, because the Icarus shim stops
* a run with "time reversal" when the analog solver rejects a step after the logic has advanced.

.subckt gl_sequencer_cosim CLK RST_N SLEEP_REQ VALID ISO SLEEP_ACK READY VDDH VSS vddh_level=1.2

* buffer the analog inputs, so each pin sees a real gate
* CLK is a digital node. The clock reaches only the logic, and an analog clock edge would cost the
* whole bank's transistors about 80 time points.
Xbuffer_rst rst_buffered RST_N VDDH VSS sg13g2_buf_1
Xbuffer_sleep sleep_buffered SLEEP_REQ VDDH VSS sg13g2_buf_1
Xbuffer_valid valid_buffered VALID VDDH VSS sg13g2_buf_1

* sample the inputs
* Give the bridge one threshold, because an X between two would reach the logic as an extra edge.
Aadc [%vd(rst_buffered VSS) %vd(sleep_buffered VSS) %vd(valid_buffered VSS)]
+ [rst_digital sleep_digital valid_digital] gl_sequencer_adc
.model gl_sequencer_adc adc_bridge in_low={vddh_level/2} in_high={vddh_level/2}
+ rise_delay=10p fall_delay=10p

* run the sequencer as a Verilator library
* The delay stands for the flip-flops' clock-to-output time. Build the library with
* make cosim-verilator. The wrapper has one input and one output vector, as vlnggen needs.
Asequencer [CLK rst_digital sleep_digital valid_digital]
+ [iso_digital ack_digital ready_digital] gl_sequencer_logic
.model gl_sequencer_logic d_cosim simulation="$ROOT/build/cosim/verilator/gl_sequencer_cosim.so" delay=200p

* drive the outputs
Adac [iso_digital ack_digital ready_digital]
+ [%vd(iso_driven VSS) %vd(ack_driven VSS) %vd(ready_driven VSS)] gl_sequencer_dac
.model gl_sequencer_dac dac_bridge out_low=0 out_high={vddh_level} out_undef={vddh_level/2}
+ t_rise=100p t_fall=100p

* buffer the outputs
Xbuffer_iso ISO iso_driven VDDH VSS sg13g2_buf_1
Xbuffer_ack SLEEP_ACK ack_driven VDDH VSS sg13g2_buf_1
Xbuffer_ready READY ready_driven VDDH VSS sg13g2_buf_1

.ends gl_sequencer_cosim
