.include tracyc_analog.spice

.subckt tracyc vdd vss vddd vrefp vrefn vinp vinn clk rst_n trim2 trim1 trim0
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid

* controller inputs
ainputs [clk rst_n decision] [clk_d rst_n_d decision_d] input_bridge
.model input_bridge adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=1n fall_delay=1n

* controller, the compiled tracyc_digital inside its one-vector wrapper
actrl [clk_d rst_n_d decision_d]
+ [unity_d cf_to_out_d cf_to_vcm_d cs1_to_a_d cs1_to_vcm_d cs7_to_a_d cs7_to_vcm_d
+ cs1_to_in_d cs1_left_vcm_d cs1_to_ref_d cs_to_residue_d cs7_left_vcm_d ladder_reset_d
+ bit_high2_d bit_high1_d bit_high0_d bit_low2_d bit_low1_d bit_low0_d strobe_d cmfb_1_d cmfb_2_d
+ dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tracyc_cosim.vvp"]

* register outputs as VDDD levels
aoutputs [unity_d cf_to_out_d cf_to_vcm_d cs1_to_a_d cs1_to_vcm_d cs7_to_a_d cs7_to_vcm_d
+ cs1_to_in_d cs1_left_vcm_d cs1_to_ref_d cs_to_residue_d cs7_left_vcm_d ladder_reset_d
+ bit_high2_d bit_high1_d bit_high0_d bit_low2_d bit_low1_d bit_low0_d strobe_d cmfb_1_d cmfb_2_d
+ dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d]
+ [unity_q cf_to_out_q cf_to_vcm_q cs1_to_a_q cs1_to_vcm_q cs7_to_a_q cs7_to_vcm_q
+ cs1_to_in_q cs1_left_vcm_q cs1_to_ref_q cs_to_residue_q cs7_left_vcm_q ladder_reset_q
+ bit_high2_q bit_high1_q bit_high0_q bit_low2_q bit_low1_q bit_low0_q strobe_q cmfb_1_q cmfb_2_q
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] output_bridge
* With 0.2 ns edges here the gear integration stopped with "timestep too small" at fast_hot, 8.8 ns
* after the clock edge that follows the first strobe; the kit buffer behind sharpens a 1 ns edge again.
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* one kit buffer on each control line, so the shifters see real cell edges
xbuf_unity unity unity_q vddd vss sg13g2_buf_1
xbuf_cf_to_out cf_to_out cf_to_out_q vddd vss sg13g2_buf_1
xbuf_cf_to_vcm cf_to_vcm cf_to_vcm_q vddd vss sg13g2_buf_1
xbuf_cs1_to_a cs1_to_a cs1_to_a_q vddd vss sg13g2_buf_1
xbuf_cs1_to_vcm cs1_to_vcm cs1_to_vcm_q vddd vss sg13g2_buf_1
xbuf_cs7_to_a cs7_to_a cs7_to_a_q vddd vss sg13g2_buf_1
xbuf_cs7_to_vcm cs7_to_vcm cs7_to_vcm_q vddd vss sg13g2_buf_1
xbuf_cs1_to_in cs1_to_in cs1_to_in_q vddd vss sg13g2_buf_1
xbuf_cs1_left_vcm cs1_left_vcm cs1_left_vcm_q vddd vss sg13g2_buf_1
xbuf_cs1_to_ref cs1_to_ref cs1_to_ref_q vddd vss sg13g2_buf_1
xbuf_cs_to_residue cs_to_residue cs_to_residue_q vddd vss sg13g2_buf_1
xbuf_cs7_left_vcm cs7_left_vcm cs7_left_vcm_q vddd vss sg13g2_buf_1
xbuf_ladder_reset ladder_reset ladder_reset_q vddd vss sg13g2_buf_1
xbuf_bit_high2 bit_high2 bit_high2_q vddd vss sg13g2_buf_1
xbuf_bit_high1 bit_high1 bit_high1_q vddd vss sg13g2_buf_1
xbuf_bit_high0 bit_high0 bit_high0_q vddd vss sg13g2_buf_1
xbuf_bit_low2 bit_low2 bit_low2_q vddd vss sg13g2_buf_1
xbuf_bit_low1 bit_low1 bit_low1_q vddd vss sg13g2_buf_1
xbuf_bit_low0 bit_low0 bit_low0_q vddd vss sg13g2_buf_1
xbuf_strobe strobe strobe_q vddd vss sg13g2_buf_1
xbuf_cmfb_1 cmfb_1 cmfb_1_q vddd vss sg13g2_buf_1
xbuf_cmfb_2 cmfb_2 cmfb_2_q vddd vss sg13g2_buf_1
xbuf_trim2 trim2_buffered trim2 vddd vss sg13g2_buf_1
xbuf_trim1 trim1_buffered trim1 vddd vss sg13g2_buf_1
xbuf_trim0 trim0_buffered trim0 vddd vss sg13g2_buf_1

* estimated wire loads of the buffer outputs
* each buffer stands beside its shifter, about 10 um of Metal1; the bridge outputs before the buffers
* are ideal sources, on which a load would act on nothing
xwire_unity unity vss cparasitic c=1f
xwire_cf_to_out cf_to_out vss cparasitic c=1f
xwire_cf_to_vcm cf_to_vcm vss cparasitic c=1f
xwire_cs1_to_a cs1_to_a vss cparasitic c=1f
xwire_cs1_to_vcm cs1_to_vcm vss cparasitic c=1f
xwire_cs7_to_a cs7_to_a vss cparasitic c=1f
xwire_cs7_to_vcm cs7_to_vcm vss cparasitic c=1f
xwire_cs1_to_in cs1_to_in vss cparasitic c=1f
xwire_cs1_left_vcm cs1_left_vcm vss cparasitic c=1f
xwire_cs1_to_ref cs1_to_ref vss cparasitic c=1f
xwire_cs_to_residue cs_to_residue vss cparasitic c=1f
xwire_cs7_left_vcm cs7_left_vcm vss cparasitic c=1f
xwire_ladder_reset ladder_reset vss cparasitic c=1f
xwire_bit_high2 bit_high2 vss cparasitic c=1f
xwire_bit_high1 bit_high1 vss cparasitic c=1f
xwire_bit_high0 bit_high0 vss cparasitic c=1f
xwire_bit_low2 bit_low2 vss cparasitic c=1f
xwire_bit_low1 bit_low1 vss cparasitic c=1f
xwire_bit_low0 bit_low0 vss cparasitic c=1f
xwire_strobe strobe vss cparasitic c=1f
xwire_cmfb_1 cmfb_1 vss cparasitic c=1f
xwire_cmfb_2 cmfb_2 vss cparasitic c=1f
xwire_trim2_buffered trim2_buffered vss cparasitic c=1f
xwire_trim1_buffered trim1_buffered vss cparasitic c=1f
xwire_trim0_buffered trim0_buffered vss cparasitic c=1f
* the decision runs about 100 um from the comparator to the controller
xwire_decision decision vss cparasitic c=10f

xanalog vdd vss vddd vrefp vrefn vinp vinn
+ unity cf_to_out cf_to_vcm cs1_to_a cs1_to_vcm cs7_to_a cs7_to_vcm
+ cs1_to_in cs1_left_vcm cs1_to_ref cs_to_residue cs7_left_vcm ladder_reset
+ bit_high2 bit_high1 bit_high0 bit_low2 bit_low1 bit_low0 strobe cmfb_1 cmfb_2
+ trim2_buffered trim1_buffered trim0_buffered decision tracyc_analog
.ends tracyc
