* SEQUENCER UNDER VERILATOR
* clk, rst_n and en are bench nodes; the sequencer outputs reach the channel through kit buffers on vddd.
* With bench_hold = 1 bench sources stand in for the sequencer and hold the channel active, with
* the timing of active.spice, so that an operating point and an ac analysis of the active channel
* can run in the same deck, and with precharge = 0 as well they start from rest without precharge.
* With precharge_dc = 1 the operating point sees precharge on, as in the PRECHARGE state.
* A run with the sequencer loaded must use second-order Gear (option maxord=2 in the control section
* after the deck is sourced). With maxord=1 ngspice grows only three of its four state vectors when
* the dac_bridge allocates its analog state, and the copy into the short one overruns the heap, which
* aborted runs at random ("corrupted size vs. prev_size", "free(): invalid pointer").
.param bench_hold = 0 precharge = 1 precharge_dc = 0
.if (bench_hold == 1)
bhold_bias seq_bias_en 0 v = v(vddd)
vhold_pre seq_pre_en 0 dc {vddd*precharge_dc} pwl(0 0 40u 0 40.02u {vddd*precharge} 162u {vddd*precharge} 162.02u 0)
bhold_ready ready 0 v = v(vddd)
.else
.model seq_adc adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1n fall_delay=1n)
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=20n t_fall=20n)
.model seq_logic d_cosim simulation="$ROOT/build/verilator/coch_seq_cosim.so" delay=1n
aseq_in [clk rst_n en] [d_clk d_rst_n d_en] seq_adc
aseq [d_clk d_rst_n d_en] [d_bias_en d_pre_en d_ready] seq_logic
aseq_out [d_bias_en d_pre_en d_ready] [seq_bias_en seq_pre_en ready] seq_dac
.endif

xbuf_bias bias_en seq_bias_en vddd 0 sg13g2_buf_1
xbuf_pre pre_en seq_pre_en vddd 0 sg13g2_buf_1
xbuf_ready ready_out ready vddd 0 sg13g2_buf_1
cready ready_out 0 20f
