.subckt tracyc_analog vdd vss vddd vrefp vrefn vinp vinn
+ unity cf_to_out cf_to_vcm cs1_to_a cs1_to_vcm cs7_to_a cs7_to_vcm
+ cs1_to_in cs1_left_vcm cs1_to_ref cs_to_residue cs7_left_vcm ladder_reset
+ bit_high2 bit_high1 bit_high0 bit_low2 bit_low1 bit_low0 strobe cmfb_1 cmfb_2
+ trim2 trim1 trim0 decision

* references and bias
xvcm vrefp vrefn vcm vss vcm
xbias iota vdd vss bias

* amplifier; node A of the p half drives the inverting input
xota an ap outp outn vcm iota cm1 cm1_b cm2 cm2_b vdd vss ota
xcomparator outp outn strobe_hv strobe_hv_b decision vddd vdd vss comparator

xcore vinp vinn vrefp vrefn vcm ap an outp outn
+ unity_hv unity_hv_b cf_to_out_hv cf_to_out_hv_b cf_to_vcm_hv cf_to_vcm_hv_b
+ cs1_to_a_hv cs1_to_a_hv_b cs1_to_vcm_hv cs1_to_vcm_hv_b cs7_to_a_hv cs7_to_a_hv_b cs7_to_vcm_hv cs7_to_vcm_hv_b
+ cs1_to_in_hv cs1_to_in_hv_b cs1_left_vcm_hv cs1_left_vcm_hv_b cs1_to_ref_hv cs1_to_ref_hv_b
+ cs_to_residue_hv cs_to_residue_hv_b cs7_left_vcm_hv cs7_left_vcm_hv_b ladder_reset_hv ladder_reset_hv_b
+ bit_high2_hv bit_high2_hv_b bit_high1_hv bit_high1_hv_b bit_high0_hv bit_high0_hv_b
+ bit_low2_hv bit_low2_hv_b bit_low1_hv bit_low1_hv_b bit_low0_hv bit_low0_hv_b
+ trim2_hv trim2_hv_b trim1_hv trim1_hv_b trim0_hv trim0_hv_b vdd vss core

* level shifters, one for each control line
xshift_unity unity unity_hv unity_hv_b vddd vdd vss level_up
xshift_cf_to_out cf_to_out cf_to_out_hv cf_to_out_hv_b vddd vdd vss level_up
xshift_cf_to_vcm cf_to_vcm cf_to_vcm_hv cf_to_vcm_hv_b vddd vdd vss level_up
xshift_cs1_to_a cs1_to_a cs1_to_a_hv cs1_to_a_hv_b vddd vdd vss level_up
xshift_cs1_to_vcm cs1_to_vcm cs1_to_vcm_hv cs1_to_vcm_hv_b vddd vdd vss level_up
xshift_cs7_to_a cs7_to_a cs7_to_a_hv cs7_to_a_hv_b vddd vdd vss level_up
xshift_cs7_to_vcm cs7_to_vcm cs7_to_vcm_hv cs7_to_vcm_hv_b vddd vdd vss level_up
xshift_cs1_to_in cs1_to_in cs1_to_in_hv cs1_to_in_hv_b vddd vdd vss level_up
xshift_cs1_left_vcm cs1_left_vcm cs1_left_vcm_hv cs1_left_vcm_hv_b vddd vdd vss level_up
xshift_cs1_to_ref cs1_to_ref cs1_to_ref_hv cs1_to_ref_hv_b vddd vdd vss level_up
xshift_cs_to_residue cs_to_residue cs_to_residue_hv cs_to_residue_hv_b vddd vdd vss level_up
xshift_cs7_left_vcm cs7_left_vcm cs7_left_vcm_hv cs7_left_vcm_hv_b vddd vdd vss level_up
xshift_ladder_reset ladder_reset ladder_reset_hv ladder_reset_hv_b vddd vdd vss level_up
xshift_bit_high2 bit_high2 bit_high2_hv bit_high2_hv_b vddd vdd vss level_up
xshift_bit_high1 bit_high1 bit_high1_hv bit_high1_hv_b vddd vdd vss level_up
xshift_bit_high0 bit_high0 bit_high0_hv bit_high0_hv_b vddd vdd vss level_up
xshift_bit_low2 bit_low2 bit_low2_hv bit_low2_hv_b vddd vdd vss level_up
xshift_bit_low1 bit_low1 bit_low1_hv bit_low1_hv_b vddd vdd vss level_up
xshift_bit_low0 bit_low0 bit_low0_hv bit_low0_hv_b vddd vdd vss level_up
xshift_strobe strobe strobe_hv strobe_hv_b vddd vdd vss level_up
xshift_cmfb_1 cmfb_1 cm1 cm1_b vddd vdd vss level_up
xshift_cmfb_2 cmfb_2 cm2 cm2_b vddd vdd vss level_up
xshift_trim2 trim2 trim2_hv trim2_hv_b vddd vdd vss level_up
xshift_trim1 trim1 trim1_hv trim1_hv_b vddd vdd vss level_up
xshift_trim0 trim0 trim0_hv trim0_hv_b vddd vdd vss level_up

* estimated wire loads of the shifter outputs
* the shifters stand in a row under the core's switch row, about 40 um of Metal2 at 0.1 fF/um to each port
xwire_unity_hv unity_hv vss cparasitic c=4f
xwire_unity_hv_b unity_hv_b vss cparasitic c=4f
xwire_cf_to_out_hv cf_to_out_hv vss cparasitic c=4f
xwire_cf_to_out_hv_b cf_to_out_hv_b vss cparasitic c=4f
xwire_cf_to_vcm_hv cf_to_vcm_hv vss cparasitic c=4f
xwire_cf_to_vcm_hv_b cf_to_vcm_hv_b vss cparasitic c=4f
xwire_cs1_to_a_hv cs1_to_a_hv vss cparasitic c=4f
xwire_cs1_to_a_hv_b cs1_to_a_hv_b vss cparasitic c=4f
xwire_cs1_to_vcm_hv cs1_to_vcm_hv vss cparasitic c=4f
xwire_cs1_to_vcm_hv_b cs1_to_vcm_hv_b vss cparasitic c=4f
xwire_cs7_to_a_hv cs7_to_a_hv vss cparasitic c=4f
xwire_cs7_to_a_hv_b cs7_to_a_hv_b vss cparasitic c=4f
xwire_cs7_to_vcm_hv cs7_to_vcm_hv vss cparasitic c=4f
xwire_cs7_to_vcm_hv_b cs7_to_vcm_hv_b vss cparasitic c=4f
xwire_cs1_to_in_hv cs1_to_in_hv vss cparasitic c=4f
xwire_cs1_to_in_hv_b cs1_to_in_hv_b vss cparasitic c=4f
xwire_cs1_left_vcm_hv cs1_left_vcm_hv vss cparasitic c=4f
xwire_cs1_left_vcm_hv_b cs1_left_vcm_hv_b vss cparasitic c=4f
xwire_cs1_to_ref_hv cs1_to_ref_hv vss cparasitic c=4f
xwire_cs1_to_ref_hv_b cs1_to_ref_hv_b vss cparasitic c=4f
xwire_cs_to_residue_hv cs_to_residue_hv vss cparasitic c=4f
xwire_cs_to_residue_hv_b cs_to_residue_hv_b vss cparasitic c=4f
xwire_cs7_left_vcm_hv cs7_left_vcm_hv vss cparasitic c=4f
xwire_cs7_left_vcm_hv_b cs7_left_vcm_hv_b vss cparasitic c=4f
xwire_ladder_reset_hv ladder_reset_hv vss cparasitic c=4f
xwire_ladder_reset_hv_b ladder_reset_hv_b vss cparasitic c=4f
xwire_bit_high2_hv bit_high2_hv vss cparasitic c=4f
xwire_bit_high2_hv_b bit_high2_hv_b vss cparasitic c=4f
xwire_bit_high1_hv bit_high1_hv vss cparasitic c=4f
xwire_bit_high1_hv_b bit_high1_hv_b vss cparasitic c=4f
xwire_bit_high0_hv bit_high0_hv vss cparasitic c=4f
xwire_bit_high0_hv_b bit_high0_hv_b vss cparasitic c=4f
xwire_bit_low2_hv bit_low2_hv vss cparasitic c=4f
xwire_bit_low2_hv_b bit_low2_hv_b vss cparasitic c=4f
xwire_bit_low1_hv bit_low1_hv vss cparasitic c=4f
xwire_bit_low1_hv_b bit_low1_hv_b vss cparasitic c=4f
xwire_bit_low0_hv bit_low0_hv vss cparasitic c=4f
xwire_bit_low0_hv_b bit_low0_hv_b vss cparasitic c=4f
xwire_trim2_hv trim2_hv vss cparasitic c=4f
xwire_trim2_hv_b trim2_hv_b vss cparasitic c=4f
xwire_trim1_hv trim1_hv vss cparasitic c=4f
xwire_trim1_hv_b trim1_hv_b vss cparasitic c=4f
xwire_trim0_hv trim0_hv vss cparasitic c=4f
xwire_trim0_hv_b trim0_hv_b vss cparasitic c=4f
* the strobe runs about 60 um to the comparator, the cmfb clocks about 100 um to the OTA's 16 switches
xwire_strobe_hv strobe_hv vss cparasitic c=6f
xwire_strobe_hv_b strobe_hv_b vss cparasitic c=6f
xwire_cm1 cm1 vss cparasitic c=10f
xwire_cm1_b cm1_b vss cparasitic c=10f
xwire_cm2 cm2 vss cparasitic c=10f
xwire_cm2_b cm2_b vss cparasitic c=10f
.ends tracyc_analog
