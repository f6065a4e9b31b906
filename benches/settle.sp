tracyc gain-of-8 residue settling

.include ../cells/tracyc_analog.spice

* supplies and references
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}
vrefp_source vrefp_s 0 {2.4 + 0}
vrefn_source vrefn_s 0 {0.8 + 0}
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20

* input set by alter below; 1 mV leaves a residue near zero, 399 mV one near full scale
vinp_source vinp_s 0 1.6005
vinn_source vinn_s 0 1.5995
rinp vinp_s vinp 10k
rinn vinn_s vinn 10k

* controller schedule up to the phase 2 transfer, cycle t starting at t+1 us, then held
* switches close on a rising edge and open on a falling edge, as the controller drives them
vunity unity_s 0 pwl(0 {vddd} 22.5u {vddd} 22.505u 0 45u 0 45.005u {vddd} 47.5u {vddd} 47.505u 0)
vcf_to_out cf_to_out_s 0 pwl(0 0 24u 0 24.005u {vddd})
vcf_to_vcm cf_to_vcm_s 0 pwl(0 {vddd} 23.5u {vddd} 23.505u 0)
vcs1_to_a cs1_to_a_s 0 pwl(0 {vddd} 39.5u {vddd} 39.505u 0 48u 0 48.005u {vddd})
vcs1_to_vcm cs1_to_vcm_s 0 pwl(0 0 40u 0 40.005u {vddd} 43.5u {vddd} 43.505u 0)
vcs7_to_a cs7_to_a_s 0 pwl(0 0 48u 0 48.005u {vddd})
vcs7_to_vcm cs7_to_vcm_s 0 pwl(0 {vddd} 43.5u {vddd} 43.505u 0)
vcs1_to_in cs1_to_in_s 0 pwl(0 {vddd} 23.5u {vddd} 23.505u 0)
vcs1_left_vcm cs1_left_vcm_s 0 pwl(0 0 24u 0 24.005u {vddd} 39.5u {vddd} 39.505u 0)
vcs1_to_ref cs1_to_ref_s 0 pwl(0 0 49u 0 49.005u {vddd})
vcs_to_residue cs_to_residue_s 0 pwl(0 0 40u 0 40.005u {vddd} 44.5u {vddd} 44.505u 0)
vcs7_left_vcm cs7_left_vcm_s 0 pwl(0 {vddd} 39.5u {vddd} 39.505u 0 49u 0 49.005u {vddd})
vladder_reset ladder_reset_s 0 pwl(0 {vddd} 21.5u {vddd} 21.505u 0 45u 0 45.005u {vddd} 46.5u {vddd} 46.505u 0)
vcmfb_1 cmfb_1_s 0 pulse(0 {vddd} 1u 5n 5n 495n 2u)
vcmfb_2 cmfb_2_s 0 pulse(0 {vddd} 2u 5n 5n 495n 2u)

* ladder held at mid scale, comparator idle, mid trim
vhigh high_s 0 {vddd}
vlow low_s 0 0

* the kit buffer's output impedance, roughly
runity unity_s unity 2k
rcf_to_out cf_to_out_s cf_to_out 2k
rcf_to_vcm cf_to_vcm_s cf_to_vcm 2k
rcs1_to_a cs1_to_a_s cs1_to_a 2k
rcs1_to_vcm cs1_to_vcm_s cs1_to_vcm 2k
rcs7_to_a cs7_to_a_s cs7_to_a 2k
rcs7_to_vcm cs7_to_vcm_s cs7_to_vcm 2k
rcs1_to_in cs1_to_in_s cs1_to_in 2k
rcs1_left_vcm cs1_left_vcm_s cs1_left_vcm 2k
rcs1_to_ref cs1_to_ref_s cs1_to_ref 2k
rcs_to_residue cs_to_residue_s cs_to_residue 2k
rcs7_left_vcm cs7_left_vcm_s cs7_left_vcm 2k
rladder_reset ladder_reset_s ladder_reset 2k
rcmfb_1 cmfb_1_s cmfb_1 2k
rcmfb_2 cmfb_2_s cmfb_2 2k
rbit_high2 high_s bit_high2 2k
rbit_high1 low_s bit_high1 2k
rbit_high0 low_s bit_high0 2k
rbit_low2 low_s bit_low2 2k
rbit_low1 high_s bit_low1 2k
rbit_low0 high_s bit_low0 2k
rstrobe low_s strobe 2k
rtrim2 high_s trim2 2k
rtrim1 low_s trim1 2k
rtrim0 low_s trim0 2k

xdut vdd 0 vddd vrefp vrefn vinp vinn
+ unity cf_to_out cf_to_vcm cs1_to_a cs1_to_vcm cs7_to_a cs7_to_vcm
+ cs1_to_in cs1_left_vcm cs1_to_ref cs_to_residue cs7_left_vcm ladder_reset
+ bit_high2 bit_high1 bit_high0 bit_low2 bit_low1 bit_low0 strobe cmfb_1 cmfb_2
+ trim2 trim1 trim0 decision tracyc_analog

* The CMFB sense nodes touch only capacitors and switches, so the run skips the operating point
* and starts from zero charge with the supplies up (uic); all settles within the phase 1 sample.
* A truncation tolerance of 50 takes half the time of the default of 7 and moved the slow_cold
* figure from 0.085 to 0.078 mV.
.options method=gear reltol=1e-4 klu trtol=50

.control
save xdut.outp xdut.outn

* the transfer starts when the Cs1 plates step, at 49 us
tran 10n 90u 0 50n uic
let out = xdut.outp - xdut.outn
meas tran early_high find out at=57u
meas tran late_high find out at=89u
let error_high = 1000*abs(early_high - late_high)
echo "error_mv = $&error_high"
echo "info: residue near zero, output $&late_high V"

alter vinp_source dc=1.7995
alter vinn_source dc=1.4005
tran 10n 90u 0 50n uic
let out = xdut.outp - xdut.outn
meas tran early_low find out at=57u
meas tran late_low find out at=89u
let error_low = 1000*abs(early_low - late_low)
echo "error_mv = $&error_low"
echo "info: residue near full scale, output $&late_low V"

* waveform of the full-scale transfer for the datasheet's plot
set wr_vecnames
set wr_singlescale
wrdata settle_wave.txt out
.endc
.end
