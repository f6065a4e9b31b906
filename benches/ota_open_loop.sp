ota open-loop dc gain with the cmfb working and 2.1 pF a side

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

* cmfb clocks
* cm1 is high from 0 to 500 ns, so operating points and ac runs hold that phase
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

* unity feedback at dc, open at ac
* the transient runs in plain unity feedback; the ac run raises the feedback resistors to 100 GOhm and couples
* the stimulus through 1 F, so the operating point stays that of unity feedback while the gain is open-loop
rfeedback_p outp inn 10k
rfeedback_n outn inp 10k
vstimulus_p stimulus_p 0 dc 1.6 ac 0.5
vstimulus_n stimulus_n 0 dc 1.6 ac 0.5 180
rsource_p stimulus_p coupled_p 1k
rsource_n stimulus_n coupled_n 1k
ccouple_p coupled_p inp 1e-18
ccouple_n coupled_n inn 1e-18

* control-node anchors
* as in the loop bench: a 100 GOhm path holds each cmfb control node at the common mode it senses plus the offset
* its sense capacitors carried at the end of the clocked transient, and is open at the frequencies measured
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
* a millivolt on the cmfb sense capacitors is about 40 aC, far below the default charge tolerance of 10 fC,
* so without this their held offsets wander by a millivolt from period to period and the settling test fails
.options chgtol=1e-18

.control
set num_threads=1
set settled = 0
set found = 0

* start from the offsets the switched capacitors aim for
op
let load_offset = v(ibias) - v(vcm)
let tail_offset = v(ibias) - v(xdut.load_bias)
alter vhold_load dc = load_offset
alter vhold_tail dc = tail_offset

* Settle the CMFB with its clocks running. The CMFB settles within 20 us; against a run of 60 us,
* 30 us moved the offset of one mismatch sample at each corner by at most 3 nV and the gain and
* unity-gain frequency by nothing.
save v(outp) v(outn) v(xdut.load_gate) v(xdut.tail_gate) v(xdut.first_p) v(xdut.first_n)
tran 5n 30u 0 10n
let out_cm = (v(outp) + v(outn))/2
let first_cm = (v(xdut.first_p) + v(xdut.first_n))/2
let load_cap = v(xdut.load_gate) - out_cm
let tail_cap = v(xdut.tail_gate) - first_cm
let out_diff = v(outp) - v(outn)
let diff_now = 10
let diff_before = -10
let load_now = -10
let load_before = 10
let tail_now = -10
let tail_before = 10
let cm_now = -1
let first_now = -1
meas tran diff_now avg out_diff from=26u to=28u
meas tran diff_before avg out_diff from=22u to=24u
meas tran load_now avg load_cap from=26u to=28u
meas tran load_before avg load_cap from=22u to=24u
meas tran tail_now avg tail_cap from=26u to=28u
meas tran tail_before avg tail_cap from=22u to=24u
meas tran cm_now avg out_cm from=26u to=28u
meas tran first_now avg first_cm from=26u to=28u
echo "info: output_cm_v $&cm_now"
if abs(load_now - load_before) < 0.5m & abs(tail_now - tail_before) < 0.5m & abs(cm_now - 1.6) < 0.05 & first_now > 0
  set settled = 1
else
  echo "error: the cmfb did not settle to vcm within 30 us"
end

* The transient runs in unity feedback, so its differential output is the input-referred offset, as
* in the offset bench; the model takes it from here. 2 uV is under 1 % of the 0.35 mV budget.
let drift_uv = 1e6*(diff_now - diff_before)
let offset = 1000*diff_now
set offset_text = "$&offset"
set offset_settled = 0
if abs(drift_uv) <= 2
  set offset_settled = 1
else
  echo "info: the differential output still moves by $&drift_uv uV"
end
set load_offset_text = "$&load_now"
set tail_offset_text = "$&tail_now"
set cm_target = "$&cm_now"
set first_target = "$&first_now"

* open the loop for ac and hold the operating point, cm1 high
* ripple and junction leakage make the averaged offsets miss slightly; a few steps move them until the held
* common modes equal the transient's, each step being the miss itself since a control node and its
* common mode move in opposite directions by equal amounts
alter rfeedback_p = 1e11
alter rfeedback_n = 1e11
alter ccouple_p = 1
alter ccouple_n = 1
save all
repeat 4
  alter vhold_load dc = $load_offset_text
  alter vhold_tail dc = $tail_offset_text
  op
  let load_next = $load_offset_text + (v(outp) + v(outn))/2 - $cm_target
  let tail_next = $tail_offset_text + (v(xdut.first_p) + v(xdut.first_n))/2 - $first_target
  set load_offset_text = "$&load_next"
  set tail_offset_text = "$&tail_next"
end
alter vhold_load dc = $load_offset_text
alter vhold_tail dc = $tail_offset_text
op
let op_cm = (v(outp) + v(outn))/2
let op_first = (v(xdut.first_p) + v(xdut.first_n))/2
let op_in_cm = (v(inp) + v(inn))/2
echo "info: held_output_cm_v $&op_cm input_cm_v $&op_in_cm"
if abs(op_cm - $cm_target) > 2m | abs(op_first - $first_target) > 2m
  set settled = 0
  echo "error: the held operating point missed the transient's common modes"
end

* gain is the differential output over the differential voltage at the pins, at 0.1 Hz
ac dec 20 0.01 100meg
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag_db = db(gain)
let low_db = -1000
let corner = -1
let unity = -1
meas ac low_db find gain_mag_db at=0.1
let corner_db = low_db - 3
meas ac corner when gain_mag_db=corner_db fall=1
meas ac unity when gain_mag_db=0 fall=1
echo "info: dominant_pole_hz $&corner unity_gain_hz $&unity"
if low_db > 0 & corner > 0.1 & unity > corner
  set found = 1
  set gain_text = "$&low_db"
  set unity_text = "$&unity"
else
  echo "error: gain at 0.1 Hz not measured"
end

* Output noise in unity feedback, which sampling stores on Cs1. It is an estimate with the cmfb held in
* its cm1 phase, since ngspice has no periodic noise analysis; the 10 kOhm feedback resistors add 13 nV/rtHz.
alter rfeedback_p = 10k
alter rfeedback_n = 10k
alter ccouple_p = 1e-18
alter ccouple_n = 1e-18
noise v(outp, outn) vstimulus_p dec 20 10 1g
let unity_noise_uv = onoise_total*1e6
set noise_text = "$&unity_noise_uv"

* figure
if $settled = 1 & $found = 1
  echo "gain_db = $gain_text"
  echo "unity_gain_hz = $unity_text"
  echo "unity_noise_uv = $noise_text"
  if $offset_settled = 1
    echo "offset_mv = $offset_text"
  end
else
  echo "error: no figure printed"
end
.endc
.end
