ota input-referred offset in unity feedback with 2.1 pF a side

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbench bench_supply 0 {vdd}

* bias current through a real nmos mirror
ireference bench_supply bias_diode 1u
xmirror_diode bias_diode bias_diode vss vss sg13_hv_nmos w=2u l=4u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
xmirror_out ibias bias_diode vss vss sg13_hv_nmos w=2u l=4u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}

* common-mode reference divider
vrefp refp 0 {2.4 + 0}
vrefn refn 0 {0.8 + 0}
xdivider_top refp vcm vss rppd w=0.5u l=480u
xdivider_bottom vcm refn vss rppd w=0.5u l=480u
xvcm_cap vcm vss cap_cmim w=36.5u l=36.5u

* cmfb clocks, 2 us a period
vclock1 clock1 0 pulse({vdd} 0 500n 3n 3n 1494n 2u)
vclock1_b clock1_b 0 pulse(0 {vdd} 500n 3n 3n 1494n 2u)
vclock2 clock2 0 pulse(0 {vdd} 1u 3n 3n 494n 2u)
vclock2_b clock2_b 0 pulse({vdd} 0 1u 3n 3n 494n 2u)
rclock1 clock1 cm1 1k
rclock1_b clock1_b cm1_b 1k
rclock2 clock2 cm2 1k
rclock2_b clock2_b cm2_b 1k

* amplifier
xdut inp inn outp outn vcm ibias cm1 cm1_b cm2 cm2_b vdd vss ota

* loads of 2.1 pF a side
xload_p1 outp vss cap_cmim w=12.5u l=12.5u
xload_p2 outp vss cap_cmim w=12.5u l=12.5u
xload_p3 outp vss cap_cmim w=12.5u l=12.5u
xload_p4 outp vss cap_cmim w=12.5u l=12.5u
xload_p5 outp vss cap_cmim w=12.5u l=12.5u
xload_p6 outp vss cap_cmim w=12.5u l=12.5u
xload_p7 outp vss cap_cmim w=12.5u l=12.5u
xload_p8 outp vss cap_cmim w=12.5u l=12.5u
xwire_p outp vss cparasitic c=225f
xload_n1 outn vss cap_cmim w=12.5u l=12.5u
xload_n2 outn vss cap_cmim w=12.5u l=12.5u
xload_n3 outn vss cap_cmim w=12.5u l=12.5u
xload_n4 outn vss cap_cmim w=12.5u l=12.5u
xload_n5 outn vss cap_cmim w=12.5u l=12.5u
xload_n6 outn vss cap_cmim w=12.5u l=12.5u
xload_n7 outn vss cap_cmim w=12.5u l=12.5u
xload_n8 outn vss cap_cmim w=12.5u l=12.5u
xwire_n outn vss cparasitic c=225f

* unity feedback as during the sample, each output on the opposite input
vfeedback_p outp inn 0
vfeedback_n outn inp 0

* control-node anchors
* as in the loop bench: a 100 GOhm path holds each cmfb control node at the common mode it senses plus the
* offset its sense capacitors carry, so that the operating point exists; over the transient below they act
* as a leak with a time constant of milliseconds
rsense_outp outp out_average 1e11
rsense_outn outn out_average 1e11
vhold_load load_held out_average dc 1.0
rhold_load xdut.load_gate load_held 1e11
rsense_first_p xdut.first_p first_average 1e11
rsense_first_n xdut.first_n first_average 1e11
vhold_tail tail_held first_average dc 1.7
rhold_tail xdut.tail_gate tail_held 1e11

.options method=gear reltol=1e-4
* the default junction gmin of 1 pS would outweigh the 100 GOhm anchors
.options gmin=1e-15
* as in the loop bench, a charge tolerance far below the millivolts on the cmfb sense capacitors
.options chgtol=1e-18

.control
set num_threads=1
set settled = 1

* start from the offsets the switched capacitors aim for
op
let load_offset = v(ibias) - v(vcm)
let tail_offset = v(ibias) - v(xdut.load_bias)
alter vhold_load dc = load_offset
alter vhold_tail dc = tail_offset

* The operating point's differential output is not the offset: the cmfb control nodes hang on the anchors
* there, and the switched capacitors only set them during the transient.
save v(outp) v(outn) v(xdut.load_gate) v(xdut.tail_gate) v(xdut.first_p) v(xdut.first_n)
tran 5n 40u 0 10n

* offset and settling over whole cmfb periods
let out_diff = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn))/2
let first_cm = (v(xdut.first_p) + v(xdut.first_n))/2
let load_cap = v(xdut.load_gate) - out_cm
let tail_cap = v(xdut.tail_gate) - first_cm
let diff_now = 10
let diff_before = -10
let load_now = -10
let load_before = 10
let tail_now = -10
let tail_before = 10
let cm_now = -1
meas tran diff_now avg out_diff from=36u to=40u
meas tran diff_before avg out_diff from=32u to=36u
meas tran load_now avg load_cap from=36u to=40u
meas tran load_before avg load_cap from=32u to=36u
meas tran tail_now avg tail_cap from=36u to=40u
meas tran tail_before avg tail_cap from=32u to=36u
meas tran cm_now avg out_cm from=36u to=40u
let drift_uv = 1e6*(diff_now - diff_before)
echo "info: output_cm_v $&cm_now offset_drift_uv $&drift_uv"
if abs(load_now - load_before) > 0.5m | abs(tail_now - tail_before) > 0.5m | abs(cm_now - 1.6) > 0.05
  set settled = 0
  echo "error: the cmfb did not settle to vcm within 40 us"
end
* 2 uV is under 1 % of the 0.35 mV budget
if abs(drift_uv) > 2
  set settled = 0
  echo "error: the differential output still moves"
end

* In unity feedback the differential output is the input-referred offset; the loop gain of over 75 dB
* leaves an error below 0.02 %.
let offset = 1000*diff_now
if $settled = 1
  echo "offset_mv = $&offset"
else
  echo "error: no figure printed"
end
.endc
.end
