.subckt core vinp vinn vrefp vrefn vcm ap an outp outn
+ unity unity_b cf_to_out cf_to_out_b cf_to_vcm cf_to_vcm_b
+ cs1_to_a cs1_to_a_b cs1_to_vcm cs1_to_vcm_b cs7_to_a cs7_to_a_b cs7_to_vcm cs7_to_vcm_b
+ cs1_to_in cs1_to_in_b cs1_left_vcm cs1_left_vcm_b cs1_to_ref cs1_to_ref_b
+ cs_to_residue cs_to_residue_b cs7_left_vcm cs7_left_vcm_b ladder_reset ladder_reset_b
+ bit_high2 bit_high2_b bit_high1 bit_high1_b bit_high0 bit_high0_b
+ bit_low2 bit_low2_b bit_low1 bit_low1_b bit_low0 bit_low0_b
+ trim2 trim2_b trim1 trim1_b trim0 trim0_b vdd vss

* a ladder bit at 1 pulls its plate to high, so the p half takes vrefp and the n half vrefn
xhalfp ap outp outn vinp vrefp vrefn vrefn vcm
+ unity unity_b cf_to_out cf_to_out_b cf_to_vcm cf_to_vcm_b
+ cs1_to_a cs1_to_a_b cs1_to_vcm cs1_to_vcm_b cs7_to_a cs7_to_a_b cs7_to_vcm cs7_to_vcm_b
+ cs1_to_in cs1_to_in_b cs1_left_vcm cs1_left_vcm_b cs1_to_ref cs1_to_ref_b
+ cs_to_residue cs_to_residue_b cs7_left_vcm cs7_left_vcm_b ladder_reset ladder_reset_b
+ bit_high2 bit_high2_b bit_high1 bit_high1_b bit_high0 bit_high0_b
+ bit_low2 bit_low2_b bit_low1 bit_low1_b bit_low0 bit_low0_b
+ trim2 trim2_b trim1 trim1_b trim0 trim0_b vdd vss core_half
xhalfn an outn outp vinn vrefn vrefp vrefp vcm
+ unity unity_b cf_to_out cf_to_out_b cf_to_vcm cf_to_vcm_b
+ cs1_to_a cs1_to_a_b cs1_to_vcm cs1_to_vcm_b cs7_to_a cs7_to_a_b cs7_to_vcm cs7_to_vcm_b
+ cs1_to_in cs1_to_in_b cs1_left_vcm cs1_left_vcm_b cs1_to_ref cs1_to_ref_b
+ cs_to_residue cs_to_residue_b cs7_left_vcm cs7_left_vcm_b ladder_reset ladder_reset_b
+ bit_high2 bit_high2_b bit_high1 bit_high1_b bit_high0 bit_high0_b
+ bit_low2 bit_low2_b bit_low1 bit_low1_b bit_low0 bit_low0_b
+ trim2 trim2_b trim1 trim1_b trim0 trim0_b vdd vss core_half
.ends core

* one half; a is node A, out its own output, opposite the other output, step the reference of the Cs1 step
.subckt core_half a out opposite vin high low step vcm
+ unity unity_b cf_to_out cf_to_out_b cf_to_vcm cf_to_vcm_b
+ cs1_to_a cs1_to_a_b cs1_to_vcm cs1_to_vcm_b cs7_to_a cs7_to_a_b cs7_to_vcm cs7_to_vcm_b
+ cs1_to_in cs1_to_in_b cs1_left_vcm cs1_left_vcm_b cs1_to_ref cs1_to_ref_b
+ cs_to_residue cs_to_residue_b cs7_left_vcm cs7_left_vcm_b ladder_reset ladder_reset_b
+ bit_high2 bit_high2_b bit_high1 bit_high1_b bit_high0 bit_high0_b
+ bit_low2 bit_low2_b bit_low1 bit_low1_b bit_low0 bit_low0_b
+ trim2 trim2_b trim1 trim1_b trim0 trim0_b vdd vss

* unit Cu is 12.5 um square, 234 fF, 0.08 % sigma; PLUS is the top plate

* feedback capacitor Cf, 2 Cu, top plates on node A
xcf1 a cf_far cap_cmim w=12.5u l=12.5u
xcf2 a cf_far cap_cmim w=12.5u l=12.5u

* Cs1, 2 Cu, top plates on the right
xcs1_1 cs1_right cs1_left cap_cmim w=12.5u l=12.5u
xcs1_2 cs1_right cs1_left cap_cmim w=12.5u l=12.5u

* Cs7, 14 Cu, switched in with GAIN_SEL
xcs7_1 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_2 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_3 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_4 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_5 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_6 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_7 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_8 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_9 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_10 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_11 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_12 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_13 cs7_right cs7_left cap_cmim w=12.5u l=12.5u
xcs7_14 cs7_right cs7_left cap_cmim w=12.5u l=12.5u

* ladder bits, bottom plates on the driven side; bit 2 is drawn 10 nm over a unit, so that with S2
* below the trim that sets code 255 at tt stays near its middle code (design notes, Capacitor core)
xbit2 a plate2 cap_cmim w=12.51u l=12.51u
xbit1 n1 plate1 cap_cmim w=12.5u l=12.5u
xbit0 n0 plate0 cap_cmim w=12.5u l=12.5u

* series capacitors: S2 bottom plates on node A and S1 bottom plates on n0, so n1 sees top plates alone;
* the extracted core couples n1 to node A, n0, bit 1's plate and the vss shields that face the Cs plates,
* and S2 at 12.52 um brings bit 1 to half of bit 2 within 0.08 LSB at trim code 3 (ladder bench, tt)
xs2_1 n1 a cap_cmim w=12.52u l=12.52u
xs2_2 n1 a cap_cmim w=12.52u l=12.52u
xs1_1 n1 n0 cap_cmim w=12.5u l=12.5u
xs1_2 n1 n0 cap_cmim w=12.5u l=12.5u

* termination, smaller than a unit by the extracted wiring on n0 (about 40 fF, half of it to ground),
* so that the trim reaches a zero code 255 width error at every corner
xterm n0 vcm cap_cmim w=10.62u l=10.62u

* trim, 0.24 to 0.32 LSB a step at tt. A bit set puts its capacitor and the plate's coupling to n0 on n0;
* a bit clear puts the plate's stray (wires to vss, the switches' junctions) there instead, so each
* capacitor is sized from the extracted core to exceed its plate's stray by 1, 2 or 4 trim steps
xtrim0 n0 trim_plate0 cap_cmim w=2.01u l=2.01u
xtrim1_1 n0 trim_plate1 cap_cmim w=1.89u l=1.89u
xtrim1_2 n0 trim_plate1 cap_cmim w=1.89u l=1.89u
xtrim2_1 n0 trim_plate2 cap_cmim w=2.25u l=2.25u
xtrim2_2 n0 trim_plate2 cap_cmim w=2.25u l=2.25u

* trim plates: to VCM when set, else shorted to n0 so the capacitor holds no charge. Both are
* transmission gates: n0 rises to about 2.3 V at code 7, where an nmos with its gate at 3.0 V opens
* at ss and -40 C, and the plate it left would take its stray capacitance off n0 with bit 1 high.
xtrim_on0 trim_plate0 vcm trim0 trim0_b vdd vss tg wn=0.3u wp=0.3u
xtrim_off0 trim_plate0 n0 trim0_b trim0 vdd vss tg wn=0.3u wp=0.3u
xtrim_on1 trim_plate1 vcm trim1 trim1_b vdd vss tg wn=0.3u wp=0.3u
xtrim_off1 trim_plate1 n0 trim1_b trim1 vdd vss tg wn=0.3u wp=0.3u
xtrim_on2 trim_plate2 vcm trim2 trim2_b vdd vss tg wn=0.3u wp=0.3u
xtrim_off2 trim_plate2 n0 trim2_b trim2 vdd vss tg wn=0.3u wp=0.3u

* ladder node reset, minimum NMOS so that n1 stays light; 148 uA/um at vgs 1.7 V (nmos_l450)
* still resets the ladder nodes in nanoseconds
xreset1 n1 ladder_reset vcm vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset0 n0 ladder_reset vcm vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* node A switches
* The unity switch is in the OTA's loop in the sample and the reset, where its resistance and
* node A's 2 pF put a pole near 7 MHz at 0.3u/0.6u; 1u/2u (3.2 kOhm at ss, -40 C, 3.0 V) moves it
* past 20 MHz. The Cs switches stay small for low charge injection: 0.3u/0.6u is about 12 kOhm,
* which settles even Cs7's 3.3 pF in 40 ns.
xunity a out unity unity_b vdd vss tg wn=1u wp=2u
xcs1_a cs1_right a cs1_to_a cs1_to_a_b vdd vss tg wn=0.3u wp=0.6u
xcs7_a cs7_right a cs7_to_a cs7_to_a_b vdd vss tg wn=0.3u wp=0.6u

* right plates to VCM while sampling a residue
xcs1_vcm cs1_right vcm cs1_to_vcm cs1_to_vcm_b vdd vss tg wn=0.3u wp=0.6u
xcs7_vcm cs7_right vcm cs7_to_vcm cs7_to_vcm_b vdd vss tg wn=0.3u wp=0.6u

* feedback capacitor far plate
xcf_out cf_far out cf_to_out cf_to_out_b vdd vss tg wn=0.5u wp=1u
xcf_vcm cf_far vcm cf_to_vcm cf_to_vcm_b vdd vss tg wn=0.5u wp=1u

* left plates of Cs1 and Cs7; Cs7's switches are doubled for its 3.3 pF, about 120 ns to 0.1 LSB
xcs1_in cs1_left vin cs1_to_in cs1_to_in_b vdd vss tg wn=0.5u wp=1u
xcs1_left_vcm cs1_left vcm cs1_left_vcm cs1_left_vcm_b vdd vss tg wn=0.5u wp=1u
xcs1_ref cs1_left step cs1_to_ref cs1_to_ref_b vdd vss tg wn=0.5u wp=1u
xcs1_residue cs1_left opposite cs_to_residue cs_to_residue_b vdd vss tg wn=0.5u wp=1u
xcs7_residue cs7_left opposite cs_to_residue cs_to_residue_b vdd vss tg wn=1u wp=2u
xcs7_left_vcm cs7_left vcm cs7_left_vcm cs7_left_vcm_b vdd vss tg wn=1u wp=2u

* ladder plates; high and low of one plate never overlap, 7 kOhm into one Cu is 2 ns
xplate2_high plate2 high bit_high2 bit_high2_b vdd vss tg wn=0.5u wp=1u
xplate2_low plate2 low bit_low2 bit_low2_b vdd vss tg wn=0.5u wp=1u
xplate1_high plate1 high bit_high1 bit_high1_b vdd vss tg wn=0.5u wp=1u
xplate1_low plate1 low bit_low1 bit_low1_b vdd vss tg wn=0.5u wp=1u
xplate0_high plate0 high bit_high0 bit_high0_b vdd vss tg wn=0.5u wp=1u
xplate0_low plate0 low bit_low0 bit_low0_b vdd vss tg wn=0.5u wp=1u
.ends core_half
