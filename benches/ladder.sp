tracyc ladder levels, residue gain and re-centering step of the core

.include ../cells/core.spice

* supplies and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_s 0 {2.4 + 0}
vrefn_source vrefn_s 0 {0.8 + 0}
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
vcm_source vcm 0 {1.6 + 0}
vinp vinp 0 {1.6 + 0}
vinn vinn 0 {1.6 + 0}

* Node A of each half carries a 10 pF charge meter in place of the OTA's virtual ground. Its voltage
* moves by tens of mV, so the switch junctions on node A stay linear, and every charge is read from
* voltages, not from a current integrated across nanosecond switch edges. A switch holds node A at
* VCM until 1.5 us, after the ladder reset has opened, and again from 15.2 to 16 us.
cmeter_p ap 0 10p
cmeter_n an 0 10p
vhold hold 0 pwl(0 {vdd} 1.5u {vdd} 1.505u 0 15.2u 0 15.205u {vdd} 16u {vdd} 16.005u 0)
xhold_p ap hold vcm 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold_n an hold vcm 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Two arrangements of Cs7's right plates, each weighed from its own ladder reset: on node A until
* 15 us, as in phases 2 and 3, then on VCM, as in phase 1. Every coupling into Cs7's top plates
* counts on node A in the first and goes to VCM in the second.
vcs7_a cs7_to_a 0 pwl(0 {vdd} 15u {vdd} 15.005u 0)
vcs7_vcm cs7_to_vcm 0 pwl(0 0 15.02u 0 15.025u {vdd})
ecs7_a_b cs7_to_a_bar 0 vol='v(vdd) - v(cs7_to_a)'
ecs7_vcm_b cs7_to_vcm_bar 0 vol='v(vdd) - v(cs7_to_vcm)'

* outputs, the far plates of Cf, stepped by 0.4 V differential at 13 us and at 28 us to weigh Cf
voutp outp 0 pwl(0 1.6 13u 1.6 13.005u 1.8 15.1u 1.8 15.105u 1.6 28u 1.6 28.005u 1.8)
voutn outn 0 pwl(0 1.6 13u 1.6 13.005u 1.4 15.1u 1.4 15.105u 1.6 28u 1.6 28.005u 1.4)

* The ladder resets at mid scale as in the converter, then walks 0, 1, ... 7, 4 from 2 us, one code a
* microsecond, and again from 17 us after its second reset; a plate's low switch opens 20 ns before
* its high switch closes and the reverse.
.param vh={vdd}
vhigh2 high2 0 pwl(0 {vh} 2u {vh} 2.005u 0 6.02u 0 6.025u {vh}
+ 17u {vh} 17.005u 0 21.02u 0 21.025u {vh})
vlow2 low2 0 pwl(0 0 2.02u 0 2.025u {vh} 6u {vh} 6.005u 0
+ 17.02u 0 17.025u {vh} 21u {vh} 21.005u 0)
vhigh1 high1 0 pwl(0 0 4.02u 0 4.025u {vh} 6u {vh} 6.005u 0 8.02u 0 8.025u {vh} 10u {vh} 10.005u 0
+ 19.02u 0 19.025u {vh} 21u {vh} 21.005u 0 23.02u 0 23.025u {vh} 25u {vh} 25.005u 0)
vlow1 low1 0 pwl(0 {vh} 4u {vh} 4.005u 0 6.02u 0 6.025u {vh} 8u {vh} 8.005u 0 10.02u 0 10.025u {vh}
+ 19u {vh} 19.005u 0 21.02u 0 21.025u {vh} 23u {vh} 23.005u 0 25.02u 0 25.025u {vh})
vhigh0 high0 0 pwl(0 0 3.02u 0 3.025u {vh} 4u {vh} 4.005u 0 5.02u 0 5.025u {vh} 6u {vh} 6.005u 0
+ 7.02u 0 7.025u {vh} 8u {vh} 8.005u 0 9.02u 0 9.025u {vh} 10u {vh} 10.005u 0
+ 18.02u 0 18.025u {vh} 19u {vh} 19.005u 0 20.02u 0 20.025u {vh} 21u {vh} 21.005u 0
+ 22.02u 0 22.025u {vh} 23u {vh} 23.005u 0 24.02u 0 24.025u {vh} 25u {vh} 25.005u 0)
vlow0 low0 0 pwl(0 {vh} 3u {vh} 3.005u 0 4.02u 0 4.025u {vh} 5u {vh} 5.005u 0 6.02u 0 6.025u {vh}
+ 7u {vh} 7.005u 0 8.02u 0 8.025u {vh} 9u {vh} 9.005u 0 10.02u 0 10.025u {vh}
+ 18u {vh} 18.005u 0 19.02u 0 19.025u {vh} 20u {vh} 20.005u 0 21.02u 0 21.025u {vh}
+ 22u {vh} 22.005u 0 23.02u 0 23.025u {vh} 24u {vh} 24.005u 0 25.02u 0 25.025u {vh})
ehigh2_b high2_bar 0 vol='v(vdd) - v(high2)'
elow2_b low2_bar 0 vol='v(vdd) - v(low2)'
ehigh1_b high1_bar 0 vol='v(vdd) - v(high1)'
elow1_b low1_bar 0 vol='v(vdd) - v(low1)'
ehigh0_b high0_bar 0 vol='v(vdd) - v(high0)'
elow0_b low0_bar 0 vol='v(vdd) - v(low0)'

* ladder nodes reset until 1 us and from 15.2 to 15.5 us
vreset reset 0 pwl(0 {vh} 1u {vh} 1.005u 0 15.2u 0 15.205u {vh} 15.5u {vh} 15.505u 0)
ereset_b reset_bar 0 vol='v(vdd) - v(reset)'

* Cs1's left plates step from VCM to the reference at 11 us and back at 12 us, and again at 26 and
* 27 us; at 14 us both Cs left plates leave VCM for the opposite output, 0.4 V differential away,
* to weigh Cs1 + Cs7, and return at 15 us
vleft_vcm cs1_left_vcm 0 pwl(0 {vh} 11u {vh} 11.005u 0 12.02u 0 12.025u {vh} 14u {vh} 14.005u 0
+ 15.02u 0 15.025u {vh} 26u {vh} 26.005u 0 27.02u 0 27.025u {vh})
vto_ref cs1_to_ref 0 pwl(0 0 11.02u 0 11.025u {vh} 12u {vh} 12.005u 0 26.02u 0 26.025u {vh} 27u {vh} 27.005u 0)
vleft7_vcm cs7_left_vcm 0 pwl(0 {vh} 14u {vh} 14.005u 0 15.02u 0 15.025u {vh})
vresidue cs_to_residue 0 pwl(0 0 14.02u 0 14.025u {vh} 15u {vh} 15.005u 0)
eleft_vcm_b cs1_left_vcm_bar 0 vol='v(vdd) - v(cs1_left_vcm)'
eto_ref_b cs1_to_ref_bar 0 vol='v(vdd) - v(cs1_to_ref)'
eleft7_vcm_b cs7_left_vcm_bar 0 vol='v(vdd) - v(cs7_left_vcm)'
eresidue_b cs_to_residue_bar 0 vol='v(vdd) - v(cs_to_residue)'

* static switches: Cs1 and Cf on node A, Cf's far plate on the output, unity feedback open
von on 0 {vh}
voff off 0 0

* trim code, stepped by alterparam below; all_trims=0 runs trim_code alone, for mismatch samples.
* trimmed=1 steps the eight codes at the corner, then again at 27 C and 3.3 V, where a part is trimmed,
* and prints the corner's worst phase-1 step error at the code that is best there.
.param bit2=0 bit1=0 bit0=0 all_trims=1 trim_code=4 trimmed=0
.csparam every_trim={all_trims}
.csparam only_trim={trim_code}
.csparam as_trimmed={trimmed}
vtrim2 trim2 0 {bit2*vdd}
vtrim2_b trim2_b 0 {(1-bit2)*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim1_b trim1_b 0 {(1-bit1)*vdd}
vtrim0 trim0 0 {bit0*vdd}
vtrim0_b trim0_b 0 {(1-bit0)*vdd}

xcore vinp vinn vrefp vrefn vcm ap an outp outn
+ off on on off off on on off off on cs7_to_a cs7_to_a_bar cs7_to_vcm cs7_to_vcm_bar
+ off on cs1_left_vcm cs1_left_vcm_bar cs1_to_ref cs1_to_ref_bar cs_to_residue cs_to_residue_bar
+ cs7_left_vcm cs7_left_vcm_bar reset reset_bar
+ high2 high2_bar high1 high1_bar high0 high0_bar
+ low2 low2_bar low1 low1_bar low0 low0_bar
+ trim2 trim2_b trim1 trim1_b trim0 trim0_b vdd 0 core

* A truncation tolerance of 50 takes a third of the time points; against the default of 7 and a
* step of at most 5 ns it moved no level by more than 10 uV and no step error by more than 1e-4 LSB.
.options method=gear klu trtol=50

.control
set num_threads=1
save ap an
let best = 1e9
let best_trim = 0
let trim = 0
let codes = 8
if every_trim = 0
  let trim = only_trim
  let codes = 1
end
let corner_worst = vector(8)
let passes = 1
if as_trimmed = 1
  let passes = 2
end
let pass = 1
repeat $&passes

* the second pass of a trimmed part, at the trim's own temperature and supply
if pass = 2
  option temp=27
  alterparam vdd=3.3
  let trim = 0
  let best = 1e9
end
repeat $&codes
  let t2 = floor(trim/4)
  let t1 = floor(trim/2) - 2*t2
  let t0 = trim - 2*floor(trim/2)
  alterparam bit2=$&t2
  alterparam bit1=$&t1
  alterparam bit0=$&t0
  reset

  * The step may grow to 50 ns between edges; against the default of 5 ns it moved no width error
  * by more than 1e-4 LSB and saves two fifths of the time.
  tran 5n 29u 0 50n
  let a = v(ap) - v(an)

  * node A at the end of each step, Cs7 on node A
  meas tran mid_scale find a at=1.9u
  meas tran a0 find a at=2.9u
  meas tran a1 find a at=3.9u
  meas tran a2 find a at=4.9u
  meas tran a3 find a at=5.9u
  meas tran a4 find a at=6.9u
  meas tran a5 find a at=7.9u
  meas tran a6 find a at=8.9u
  meas tran a7 find a at=9.9u
  meas tran back find a at=10.9u
  meas tran stepped find a at=11.9u
  meas tran returned find a at=12.9u
  meas tran feedback find a at=13.9u
  meas tran residue find a at=14.9u

  * the same with Cs7 on VCM
  meas tran mid_scale_1 find a at=16.9u
  meas tran b0 find a at=17.9u
  meas tran b1 find a at=18.9u
  meas tran b2 find a at=19.9u
  meas tran b3 find a at=20.9u
  meas tran b4 find a at=21.9u
  meas tran b5 find a at=22.9u
  meas tran b6 find a at=23.9u
  meas tran b7 find a at=24.9u
  meas tran back_1 find a at=25.9u
  meas tran stepped_1 find a at=26.9u
  meas tran returned_1 find a at=27.9u
  meas tran feedback_1 find a at=28.9u

  * output-referred levels, step and gain of phases 2 and 3, as the OTA would hold node A
  let per_volt = (feedback - returned)/0.4
  let l0 = (a0 - mid_scale)/per_volt
  let l1 = (a1 - mid_scale)/per_volt
  let l2 = (a2 - mid_scale)/per_volt
  let l3 = (a3 - mid_scale)/per_volt
  let l5 = (a5 - mid_scale)/per_volt
  let l6 = (a6 - mid_scale)/per_volt
  let l7 = (a7 - mid_scale)/per_volt
  let step = -(stepped - back)/per_volt
  let gain = -(residue - feedback)/(0.4*per_volt)

  * the same of phase 1, through phase 1's own Cf
  let per_volt_1 = (feedback_1 - returned_1)/0.4
  let m0 = (b0 - mid_scale_1)/per_volt_1
  let m1 = (b1 - mid_scale_1)/per_volt_1
  let m2 = (b2 - mid_scale_1)/per_volt_1
  let m3 = (b3 - mid_scale_1)/per_volt_1
  let m5 = (b5 - mid_scale_1)/per_volt_1
  let m6 = (b6 - mid_scale_1)/per_volt_1
  let m7 = (b7 - mid_scale_1)/per_volt_1
  let step_1 = -(stepped_1 - back_1)/per_volt_1

  * Code 255: upper edge at the phase-1 threshold of code 4, lower edge where phases 2 and 3 reach
  * codes 0 and 7. Code 3's level and the input scale, Cs1 over Cf or the step over 1.6 V, are
  * phase 1's; the residue's way through phases 2 and 3 is theirs.
  let input_scale = step_1/1.6
  let width = (-m3 - (step - l0 - (step - l7)/gain)/gain)/input_scale
  let error = width/6.25m - 1
  echo "info: trim $&trim, levels $&l0 $&l1 $&l2 $&l3 0 $&l5 $&l6 $&l7 V, step $&step V, gain $&gain, code 255 width error $&error LSB"
  echo "info: trim $&trim, phase 1 levels $&m0 $&m1 $&m2 $&m3 0 $&m5 $&m6 $&m7 V, step $&step_1 V"

  * phase-1 step errors, input-referred against 0.4 V
  let e01 = ((m1 - m0)/input_scale - 0.4)/6.25m
  let e12 = ((m2 - m1)/input_scale - 0.4)/6.25m
  let e23 = ((m3 - m2)/input_scale - 0.4)/6.25m
  let e34 = ((0 - m3)/input_scale - 0.4)/6.25m
  let e45 = ((m5 - 0)/input_scale - 0.4)/6.25m
  let e56 = ((m6 - m5)/input_scale - 0.4)/6.25m
  let e67 = ((m7 - m6)/input_scale - 0.4)/6.25m
  echo "info: trim $&trim, phase 1 step errors $&e01 $&e12 $&e23 $&e34 $&e45 $&e56 $&e67 LSB"
  * compose would read a minus sign between two values as a subtraction
  let errors = vector(7)
  let errors[0] = e01
  let errors[1] = e12
  let errors[2] = e23
  let errors[3] = e34
  let errors[4] = e45
  let errors[5] = e56
  let errors[6] = e67
  if pass = 1
    let corner_worst[$&trim] = vecmax(abs(errors))
  end

  * figures of phases 2 and 3 at the mid trim code, levels in units of their own 0.4 V
  if trim = 4 & pass = 1
    let unit = 0.4*step/1.6
    let level0 = l0/unit
    let level1 = l1/unit
    let level2 = l2/unit
    let level3 = l3/unit
    let level5 = l5/unit
    let level6 = l6/unit
    let level7 = l7/unit
    echo "level_0 = $&level0"
    echo "level_1 = $&level1"
    echo "level_2 = $&level2"
    echo "level_3 = $&level3"
    echo "level_5 = $&level5"
    echo "level_6 = $&level6"
    echo "level_7 = $&level7"
    echo "gain = $&gain"
    echo "step_v = $&step"
    echo "width_error_mid_lsb = $&error"
  end
  if pass = 1
    echo "width_error_trim$&trim = $&error"
  end
  if abs(error) < best
    let best = abs(error)
    let best_trim = trim
  end
  let trim = trim + 1
end
if pass = 1
  echo "best_error_lsb = $&best"
else
  let worst = corner_worst[best_trim]
  echo "trimmed_code = $&best_trim"
  echo "step_error_lsb = $&worst"
end
let pass = pass + 1
end
.endc
.end
