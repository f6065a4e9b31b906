ota loop gain in the phase-1 sample, each output through the core's unity switch onto node A

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vdigital vddd 0 {vddd}
vbench bench_supply 0 {vdd}

* bias current through a real nmos mirror
ireference bench_supply bias_diode 1u
xmirror_diode bias_diode bias_diode vss vss sg13_hv_nmos w=2u l=4u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
xmirror_out ibias bias_diode vss vss sg13_hv_nmos w=2u l=4u as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}

* references through 20 Ohm
vrefp_source vrefp_s 0 {2.4 + 0}
vrefn_source vrefn_s 0 {0.8 + 0}
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20

* Common-mode divider of two rppd segments and 2 pF, close to the vcm cell. The cell's eight segments
* left the held operating point singular at -40 C and 3.6 V with gmin at 1e-15.
xdivider_top vrefp vcm vss rppd w=0.5u l=480u
xdivider_bottom vcm vrefn vss rppd w=0.5u l=480u
xvcm_cap vcm vss cap_cmim w=36.5u l=36.5u

* input at mid scale through 10 kOhm
vinp_source vinp_s 0 {1.6 + 0}
vinn_source vinn_s 0 {1.6 + 0}
rinp vinp_s vinp 10k
rinn vinn_s vinn 10k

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

* amplifier; node A of the p half drives the inverting input through the break below
xdut inp inn outp outn vcm ibias cm1 cm1_b cm2 cm2_b vdd vss ota

* Core in the controller's switch state of the phase-1 sample (cycle 10): unity, Cf's far plate on
* VCM, Cs1 between the input and node A, Cs7 on VCM, the ladder reset at code 4, TRIM 4. Each
* control line is tied to the rail that its level shifter holds.
xcore vinp vinn vrefp vrefn vcm ap an outp outn
+ vdd vss vss vdd vdd vss
+ vdd vss vss vdd vss vdd vdd vss
+ vdd vss vss vdd vss vdd
+ vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd
+ vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vdd vss core

* comparator in reset, the outputs' next stage
xcomparator outp outn vss vdd decision vddd vdd vss comparator

* tian injection points between each node A and the input it drives
* the sense sources carry the current that leaves node A; the inject sources sit between it and the input
vsense_p ap join_p 0
vinject_p inn join_p dc 0 ac 0
iinject_p 0 join_p dc 0 ac 0
vsense_n an join_n 0
vinject_n inp join_n dc 0 ac 0
iinject_n 0 join_n dc 0 ac 0

* control-node anchors
* the cmfb control nodes touch only capacitors and switches, so ngspice finds no operating point for them; a 100 GOhm
* path holds each control node at the common mode it senses plus the offset its sense capacitors carried at the
* end of the clocked transient, which is the charge the switched capacitors keep, and is open at every ac frequency
rsense_outp outp out_average 1e11
rsense_outn outn out_average 1e11
vhold_load load_held out_average dc 1.0
rhold_load xdut.load_gate load_held 1e11
rsense_first_p xdut.first_p first_average 1e11
rsense_first_n xdut.first_n first_average 1e11
vhold_tail tail_held first_average dc 1.7
rhold_tail xdut.tail_gate tail_held 1e11

* forcing sources for the common-mode loops, open until a run lowers the resistor
rforce_load xdut.load_gate force_load 1e15
vforce_load force_load 0 dc 0 ac 0
rforce_tail xdut.tail_gate force_tail 1e15
vforce_tail force_tail 0 dc 0 ac 0

* ac shorts of the forced nodes' neighbours
cshort_outp outp 0 1e-18
cshort_outn outn 0 1e-18
cshort_first_p xdut.first_p 0 1e-18
cshort_first_n xdut.first_n 0 1e-18
cshort_tail xdut.tail 0 1e-18

.options method=gear reltol=1e-4
* the default junction gmin of 1 pS would outweigh the 100 GOhm anchors
.options gmin=1e-15
* a millivolt on the cmfb sense capacitors is about 40 aC, far below the default charge tolerance of 10 fC,
* so without this their held offsets wander by a millivolt from period to period and the settling test fails
.options chgtol=1e-18

.control
set num_threads=1
set settled = 0
set dm_found = 0
set cm_found = 0

* start from the offsets the switched capacitors aim for
op
let bias_v = v(ibias)
let load_offset = v(ibias) - v(vcm)
let tail_offset = v(ibias) - v(xdut.load_bias)
alter vhold_load dc = load_offset
alter vhold_tail dc = tail_offset
echo "info: ibias_gate_v $&bias_v"

* settle the cmfb with its clocks running
save v(outp) v(outn) v(xdut.load_gate) v(xdut.tail_gate) v(xdut.first_p) v(xdut.first_n) v(xdut.second_tail) i(vsupply)
tran 5n 60u 0 10n
let out_cm = (v(outp) + v(outn))/2
let first_cm = (v(xdut.first_p) + v(xdut.first_n))/2
let load_cap = v(xdut.load_gate) - out_cm
let tail_cap = v(xdut.tail_gate) - first_cm
let load_now = -10
let load_before = 10
let tail_now = -10
let tail_before = 10
let cm_now = -1
let first_now = -1
let idd_now = 1
let second_tail_now = -1
meas tran load_now avg load_cap from=56u to=58u
meas tran load_before avg load_cap from=52u to=54u
meas tran tail_now avg tail_cap from=56u to=58u
meas tran tail_before avg tail_cap from=52u to=54u
meas tran cm_now avg out_cm from=56u to=58u
meas tran first_now avg first_cm from=56u to=58u
meas tran second_tail_now avg v(xdut.second_tail) from=56u to=58u
meas tran idd_now avg i(vsupply) from=56u to=58u
let idd_ua = -idd_now*1e6
echo "info: output_cm_v $&cm_now first_stage_cm_v $&first_now second_tail_v $&second_tail_now"
echo "info: load_gate_offset_v $&load_now tail_gate_offset_v $&tail_now"
echo "info: idd_ua $&idd_ua"
if abs(load_now - load_before) < 0.5m & abs(tail_now - tail_before) < 0.5m & abs(cm_now - 1.6) < 0.05 & idd_now < 0
  set settled = 1
else
  echo "error: the cmfb did not settle to vcm within 60 us"
end
set load_offset_text = "$&load_now"
set tail_offset_text = "$&tail_now"
set cm_target = "$&cm_now"
set first_target = "$&first_now"

* held operating point, cm1 high
* ripple and junction leakage make the averaged offsets miss slightly; a few steps move them until the held
* common modes equal the transient's, each step being the miss itself since a control node and its
* common mode move in opposite directions by equal amounts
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
let load_gate_op = v(xdut.load_gate)
let tail_gate_op = v(xdut.tail_gate)
echo "info: held_output_cm_v $&op_cm"
alter vforce_load dc = load_gate_op
alter vforce_tail dc = tail_gate_op
if abs(op_cm - $cm_target) > 2m | abs(op_first - $first_target) > 2m
  set settled = 0
  echo "error: the held operating point missed the transient's common modes"
end

* differential loop, voltage injection
alter @vinject_p[acmag] = 0.5
alter @vinject_n[acmag] = 0.5
alter @vinject_n[acphase] = 180
ac dec 40 100 1g
let tv = -(v(ap) - v(an))/(v(inn) - v(inp))
set dm_voltage_plot = $curplot

* differential loop, current injection
alter @vinject_p[acmag] = 0
alter @vinject_n[acmag] = 0
alter @iinject_p[acmag] = 0.5
alter @iinject_n[acmag] = 0.5
alter @iinject_n[acphase] = 180
ac dec 40 100 1g
let ti = (i(vsense_p) - i(vsense_n))/(i(vinject_p) - i(vinject_n))
let tv = {$dm_voltage_plot}.tv
* tian: the loop gain with the real loading on both sides of the break
let dm_loop = (tv*ti - 1)/(tv + ti + 2)
let dm_db = db(dm_loop)
let dm_phase = 180/pi*cph(dm_loop)
let dm_cross = -1
let dm_phase_cross = -1000
meas ac dm_cross when dm_db=0 fall=1
meas ac dm_phase_cross find dm_phase at=dm_cross
let dm_low_db = dm_db[0]
let dm_low_phase = dm_phase[0]
let dm_pm = 180 + dm_phase_cross
let dm_cross_mhz = dm_cross/1e6
echo "info: dm_loop_db_100hz $&dm_low_db dm_phase_100hz $&dm_low_phase dm_crossing_mhz $&dm_cross_mhz"
* a positive loop gain at dc has lost at most one pole's phase by 100 Hz
if dm_cross > 0 & dm_phase_cross > -900 & dm_low_db > 20 & dm_low_phase < 5 & dm_low_phase > -95
  set dm_found = 1
  set dm_pm_text = "$&dm_pm"
else
  echo "error: no differential crossing"
end
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0

* common-mode loop: force load_gate, then again with its neighbours shorted
* with i_closed the forcing current in the working circuit and i_dead the one with every neighbour of load_gate
* at ac ground, the node's return ratio is i_closed/i_dead - 1
alter rforce_load = 1m
alter @vforce_load[acmag] = 1
ac dec 40 100 1g
let cm_closed = -i(vforce_load)
set cm_closed_plot = $curplot
alter cshort_outp = 1
alter cshort_outn = 1
ac dec 40 100 1g
let cm_dead = -i(vforce_load)
let cm_closed = {$cm_closed_plot}.cm_closed
let cm_loop = cm_closed/cm_dead - 1
let cm_db = db(cm_loop)
let cm_phase = 180/pi*cph(cm_loop)
let cm_cross = -1
let cm_phase_cross = -1000
meas ac cm_cross when cm_db=0 fall=1
meas ac cm_phase_cross find cm_phase at=cm_cross
let cm_low_db = cm_db[0]
let cm_low_phase = cm_phase[0]
let cm_pm = 180 + cm_phase_cross
let cm_cross_mhz = cm_cross/1e6
echo "info: cm_loop_db_100hz $&cm_low_db cm_phase_100hz $&cm_low_phase cm_crossing_mhz $&cm_cross_mhz"
if cm_cross > 0 & cm_phase_cross > -900 & cm_low_db > 20 & cm_low_phase < 5 & cm_low_phase > -95
  set cm_found = 1
  set cm_pm_text = "$&cm_pm"
else
  echo "error: no common-mode crossing"
end
alter cshort_outp = 1e-18
alter cshort_outn = 1e-18
alter @vforce_load[acmag] = 0
alter rforce_load = 1e15

* First-stage common-mode loop, the same way at tail_gate. With the core in the bench, these two
* operating points often converge only through ngspice's transient fallback; they give information alone.
alter rforce_tail = 1m
alter @vforce_tail[acmag] = 1
ac dec 40 100 1g
let first_closed = -i(vforce_tail)
set first_closed_plot = $curplot
alter cshort_first_p = 1
alter cshort_first_n = 1
alter cshort_tail = 1
ac dec 40 100 1g
let first_dead = -i(vforce_tail)
let first_closed = {$first_closed_plot}.first_closed
let first_loop = first_closed/first_dead - 1
let first_db = db(first_loop)
let first_phase = 180/pi*cph(first_loop)
let first_cross = -1
let first_phase_cross = -1000
meas ac first_cross when first_db=0 fall=1
meas ac first_phase_cross find first_phase at=first_cross
let first_pm = 180 + first_phase_cross
let first_cross_mhz = first_cross/1e6
echo "info: first_stage_cm_crossing_mhz $&first_cross_mhz first_stage_cm_pm_deg $&first_pm"

* figures
if $settled = 1 & $dm_found = 1 & $cm_found = 1
  echo "pm_deg = $dm_pm_text"
  echo "cm_pm_deg = $cm_pm_text"
else
  echo "error: no figures printed"
end
.endc
.end
