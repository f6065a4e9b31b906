.subckt ota inp inn outp outn vcm ibias cm1 cm1_b cm2 cm2_b vdd vss

* bias reference
* the ibias node is the gate line of every pmos source below
xbias_diode ibias ibias vdd vdd sg13_hv_pmos w=3u l=0.45u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
* gm/id 14.6 at l=0.45u (pmos_l450): 0.337 uA/um, 1 uA
xload_bias_source load_bias ibias vdd vdd sg13_hv_pmos w=1.5u l=0.45u as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)}
* half the reference, 0.5 uA
xload_bias_diode load_bias load_bias vss vss sg13_hv_nmos w=5u l=40u as={5u*0.34u} ad={5u*0.34u} ps={2*(5u+0.34u)} pd={2*(5u+0.34u)}
* copy of one first-stage load; its gate voltage is also the first stage's common-mode target
xsink_bias_source sink_bias ibias vdd vdd sg13_hv_pmos w=0.75u l=0.45u as={0.75u*0.34u} ad={0.75u*0.34u} ps={2*(0.75u+0.34u)} pd={2*(0.75u+0.34u)}
* a quarter of the reference, 0.25 uA
xsink_bias_diode sink_bias sink_bias vss vss sg13_hv_nmos w=0.5u l=1u as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)}
* gm/id 13.8 at l=1u (nmos_l1000): 0.5 uA/um, mirrored 40 times into the second-stage sink

* first stage
xtail_source tail tail_gate vdd vdd sg13_hv_pmos w=3u l=0.45u as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)}
* copy of the reference diode, 1 uA; its gate is the first stage's common-mode control
xinput_p first_p inp tail tail sg13_hv_pmos w=165u l=2u as={165u*0.34u} ad={165u*0.34u} ps={2*(165u+0.34u)} pd={2*(165u+0.34u)}
* gm/id 24.3 at l=2u (pmos_l2000): 3 nA/um; 330 um2 gives 0.35 mV pair offset sigma
xinput_n first_n inn tail tail sg13_hv_pmos w=165u l=2u as={165u*0.34u} ad={165u*0.34u} ps={2*(165u+0.34u)} pd={2*(165u+0.34u)}
xrescue_p first_p ibias tail vdd sg13_hv_pmos w=4u l=0.45u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}
* off in normal operation; in unity feedback the loop also holds a dead state with the inputs near vdd and the pair cut off,
* and once the tail rises to vdd these two pass its current to the first stage, which pulls the outputs down again
xrescue_n first_n ibias tail vdd sg13_hv_pmos w=4u l=0.45u as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)}
xload_p first_p load_bias vss vss sg13_hv_nmos w=5u l=40u as={5u*0.34u} ad={5u*0.34u} ps={2*(5u+0.34u)} pd={2*(5u+0.34u)}
* gm/id 6.4 at l=4u (nmos_l4000): 1.04 uA/um, scaled to 0.1 uA/um at l=40u; low gm/id and 200 um2 keep the loads at 0.2 mV input-referred
xload_n first_n load_bias vss vss sg13_hv_nmos w=5u l=40u as={5u*0.34u} ad={5u*0.34u} ps={2*(5u+0.34u)} pd={2*(5u+0.34u)}

* second stage
xdriver_p outp first_p second_tail vss sg13_hv_nmos w=14.5u l=1u as={14.5u*0.34u} ad={14.5u*0.34u} ps={2*(14.5u+0.34u)} pd={2*(14.5u+0.34u)}
* gm/id 16.8 at l=1u (nmos_l1000): 0.345 uA/um, 5 uA, 85 uS
xdriver_n outn first_n second_tail vss sg13_hv_nmos w=14.5u l=1u as={14.5u*0.34u} ad={14.5u*0.34u} ps={2*(14.5u+0.34u)} pd={2*(14.5u+0.34u)}
xsecond_sink second_tail sink_bias vss vss sg13_hv_nmos w=20u l=1u as={20u*0.34u} ad={20u*0.34u} ps={2*(20u+0.34u)} pd={2*(20u+0.34u)}
* 10 uA; the shared sink leaves the second stage no common-mode gain from the first
xsource_p outp load_gate vdd vdd sg13_hv_pmos w=15u l=0.45u as={15u*0.34u} ad={15u*0.34u} ps={2*(15u+0.34u)} pd={2*(15u+0.34u)}
* gm/id 14.6 at l=0.45u (pmos_l450): 0.337 uA/um, 5 uA; its gate is the output common-mode control
xsource_n outn load_gate vdd vdd sg13_hv_pmos w=15u l=0.45u as={15u*0.34u} ad={15u*0.34u} ps={2*(15u+0.34u)} pd={2*(15u+0.34u)}

* miller compensation
xzero_p first_p zero_p vss rppd w=0.5u l=150u
* 77 kOhm puts the zero in the left half plane below the output pole
xzero_n first_n zero_n vss rppd w=0.5u l=150u
xmiller_p zero_p outp cap_cmim w=22u l=22u
* 0.73 pF sets the crossing near 3.3 MHz at tt in the phase-1 sample and keeps 69.6 deg at ss, -40 C with bcs passives
xmiller_n zero_n outn cap_cmim w=22u l=22u

* output common-mode feedback
xsense_out_p load_gate outp cap_cmim w=9u l=9u
xsense_out_n load_gate outn cap_cmim w=9u l=9u
xrefresh_out_p out_top_p out_bottom_p cap_cmim w=9u l=9u
xrefresh_out_n out_top_n out_bottom_n cap_cmim w=9u l=9u
xs_out_1 out_top_p ibias cm1 cm1_b vdd vss tg wn=0.3u wp=0.6u
xs_out_2 out_bottom_p vcm cm1 cm1_b vdd vss tg wn=0.3u wp=0.6u
xs_out_3 out_top_p load_gate cm2 cm2_b vdd vss tg wn=0.3u wp=0.6u
xs_out_4 out_bottom_p outp cm2 cm2_b vdd vss tg wn=0.3u wp=0.6u
xs_out_5 out_top_n ibias cm1 cm1_b vdd vss tg wn=0.3u wp=0.6u
xs_out_6 out_bottom_n vcm cm1 cm1_b vdd vss tg wn=0.3u wp=0.6u
xs_out_7 out_top_n load_gate cm2 cm2_b vdd vss tg wn=0.3u wp=0.6u
xs_out_8 out_bottom_n outn cm2 cm2_b vdd vss tg wn=0.3u wp=0.6u

* first-stage common-mode feedback
* the refresh capacitors hold load_bias against ibias, so the loads' drains settle at their diode's gate voltage
xsense_first_p tail_gate first_p cap_cmim w=5u l=5u
xsense_first_n tail_gate first_n cap_cmim w=5u l=5u
xrefresh_first_p first_top_p first_bottom_p cap_cmim w=5u l=5u
xrefresh_first_n first_top_n first_bottom_n cap_cmim w=5u l=5u
xs_first_1 first_top_p ibias cm1 cm1_b vdd vss tg wn=0.3u wp=0.6u
xs_first_2 first_bottom_p load_bias cm1 cm1_b vdd vss tg wn=0.3u wp=0.6u
xs_first_3 first_top_p tail_gate cm2 cm2_b vdd vss tg wn=0.3u wp=0.6u
xs_first_4 first_bottom_p first_p cm2 cm2_b vdd vss tg wn=0.3u wp=0.6u
xs_first_5 first_top_n ibias cm1 cm1_b vdd vss tg wn=0.3u wp=0.6u
xs_first_6 first_bottom_n load_bias cm1 cm1_b vdd vss tg wn=0.3u wp=0.6u
xs_first_7 first_top_n tail_gate cm2 cm2_b vdd vss tg wn=0.3u wp=0.6u
xs_first_8 first_bottom_n first_n cm2 cm2_b vdd vss tg wn=0.3u wp=0.6u

.ends ota
