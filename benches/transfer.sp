tracyc residue sample and transfer of the core with the OTA in the loop

.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/bias.spice
.include ../cells/vcm.spice

* supplies and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_s 0 {2.4 + 0}
vrefn_source vrefn_s 0 {0.8 + 0}
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20

* the core, the OTA, its bias and VCM as the analog top connects them
xvcm vrefp vrefn vcm 0 vcm
xbias iota vdd 0 bias
xota an ap outp outn vcm iota cm1 cm1_b cm2 cm2_b vdd 0 ota
xcore vinp vinn vrefp vrefn vcm ap an outp outn
+ unity unity_b cf_to_out cf_to_out_b cf_to_vcm cf_to_vcm_b
+ cs1_to_a cs1_to_a_b cs1_to_vcm cs1_to_vcm_b cs7_to_a cs7_to_a_b cs7_to_vcm cs7_to_vcm_b
+ cs1_to_in cs1_to_in_b cs1_left_vcm cs1_left_vcm_b cs1_to_ref cs1_to_ref_b
+ cs_to_residue cs_to_residue_b cs7_left_vcm cs7_left_vcm_b ladder_reset ladder_reset_b
+ high2 high2_b high1 high1_b high0 high0_b low2 low2_b low1 low1_b low0 low0_b
+ trim2 trim2_b trim1 trim1_b trim0 trim0_b vdd 0 core

* differential input about 1.6 V through the source impedance of a divider tap; the residue
* loop below sets vin and the three forced codes
.param vin=-0.7087 code_1=2 code_2=6 code_3=6 trim_code=4
vinp_source vinp_s 0 {1.6 + vin/2}
vinn_source vinn_s 0 {1.6 - vin/2}
rinp vinp_s vinp 10k
rinn vinn_s vinn 10k

* trim lines
vtrim2 trim2 0 {vdd*floor(trim_code/4)}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
etrim2_b trim2_b 0 vol='v(vdd) - v(trim2)'
etrim1_b trim1_b 0 vol='v(vdd) - v(trim1)'
etrim0_b trim0_b 0 vol='v(vdd) - v(trim0)'

* The converter's cycle k is written M(k) in us. Cycles 20 to 27 end the sample and hold the phase-1
* transfer, M(k) = start + k - 23; cycles 38 to 55 run from the end of the phase-1 search to the
* phase-2 search, M(k) = end_1 + k - 38; cycles 69 to 86 likewise, M(k) = end_2 + k - 69; and the
* phase-3 search ends at end_3, M(97). The three searches hold their forced codes for search_1,
* search_2 and search_3 cycles, against 11, 14 and 11 in the converter.
* Every cut is an even number of cycles, so that the CMFB clocks are in the converter's phase at
* each read: the differential output moves by about 0.3 mV between the two CMFB phases, and a
* phase-1 search cut by 7 cycles moved the held residue by as much. Against the converter's own
* lengths, these moved no read by more than 5 uV input-referred (the phase-2 reads divided by 8,
* the phase-3 read by 64).
.param start=11 search_1=5 search_2=8 search_3=7
.param end_1={start + 4 + search_1}
.param end_2={end_1 + 17 + search_2}
.param end_3={end_2 + 17 + search_3}
.csparam end_1={end_1}
.csparam end_2={end_2}
.csparam end_3={end_3}

* A switch closes at the rising edge that begins its first cycle and opens at the falling edge
* half a cycle into its last, with 5 ns edges at VDD levels.
vunity unity 0 pwl(0 {vdd} {1u*(start - 1.5)} {vdd} {1u*(start - 1.5) + 5n} 0
+ {1u*(end_1 + 6)} 0 {1u*(end_1 + 6) + 5n} {vdd} {1u*(end_1 + 8.5)} {vdd} {1u*(end_1 + 8.5) + 5n} 0
+ {1u*(end_2 + 6)} 0 {1u*(end_2 + 6) + 5n} {vdd} {1u*(end_2 + 8.5)} {vdd} {1u*(end_2 + 8.5) + 5n} 0)
vcf_to_out cf_to_out 0 pwl(0 0 {1u*start} 0 {1u*start + 5n} {vdd})
vcf_to_vcm cf_to_vcm 0 pwl(0 {vdd} {1u*(start - 0.5)} {vdd} {1u*(start - 0.5) + 5n} 0)
vcs1_to_in cs1_to_in 0 pwl(0 {vdd} {1u*(start - 0.5)} {vdd} {1u*(start - 0.5) + 5n} 0)
vladder_reset ladder_reset 0 pwl(0 {vdd} {1u*(start - 2.5)} {vdd} {1u*(start - 2.5) + 5n} 0
+ {1u*(end_1 + 6)} 0 {1u*(end_1 + 6) + 5n} {vdd} {1u*(end_1 + 7.5)} {vdd} {1u*(end_1 + 7.5) + 5n} 0
+ {1u*(end_2 + 6)} 0 {1u*(end_2 + 6) + 5n} {vdd} {1u*(end_2 + 7.5)} {vdd} {1u*(end_2 + 7.5) + 5n} 0)

* Cs1 and Cs7 on node A; both stay there for the cycle after a search's last strobe
vcs1_to_a cs1_to_a 0 pwl(0 {vdd} {1u*(end_1 + 1.5)} {vdd} {1u*(end_1 + 1.5) + 5n} 0
+ {1u*(end_1 + 9)} 0 {1u*(end_1 + 9) + 5n} {vdd} {1u*(end_2 + 1.5)} {vdd} {1u*(end_2 + 1.5) + 5n} 0
+ {1u*(end_2 + 9)} 0 {1u*(end_2 + 9) + 5n} {vdd})
vcs7_to_a cs7_to_a 0 pwl(0 0 {1u*(end_1 + 9)} 0 {1u*(end_1 + 9) + 5n} {vdd}
+ {1u*(end_2 + 1.5)} {vdd} {1u*(end_2 + 1.5) + 5n} 0 {1u*(end_2 + 9)} 0 {1u*(end_2 + 9) + 5n} {vdd})

* Cs1's and Cs7's right plates on VCM for the residue samples, Cs7's also through phase 1
vcs1_to_vcm cs1_to_vcm 0 pwl(0 0 {1u*(end_1 + 2)} 0 {1u*(end_1 + 2) + 5n} {vdd}
+ {1u*(end_1 + 4.5)} {vdd} {1u*(end_1 + 4.5) + 5n} 0
+ {1u*(end_2 + 2)} 0 {1u*(end_2 + 2) + 5n} {vdd} {1u*(end_2 + 4.5)} {vdd} {1u*(end_2 + 4.5) + 5n} 0)
vcs7_to_vcm cs7_to_vcm 0 pwl(0 {vdd} {1u*(end_1 + 4.5)} {vdd} {1u*(end_1 + 4.5) + 5n} 0
+ {1u*(end_2 + 2)} 0 {1u*(end_2 + 2) + 5n} {vdd} {1u*(end_2 + 4.5)} {vdd} {1u*(end_2 + 4.5) + 5n} 0)

* left plates: to VCM, to the references for the transfers, to the opposite output for the residue samples
vcs1_left_vcm cs1_left_vcm 0 pwl(0 0 {1u*start} 0 {1u*start + 5n} {vdd}
+ {1u*(end_1 + 1.5)} {vdd} {1u*(end_1 + 1.5) + 5n} 0)
vcs7_left_vcm cs7_left_vcm 0 pwl(0 {vdd} {1u*(end_1 + 1.5)} {vdd} {1u*(end_1 + 1.5) + 5n} 0
+ {1u*(end_1 + 10)} 0 {1u*(end_1 + 10) + 5n} {vdd} {1u*(end_2 + 1.5)} {vdd} {1u*(end_2 + 1.5) + 5n} 0
+ {1u*(end_2 + 10)} 0 {1u*(end_2 + 10) + 5n} {vdd})
vcs1_to_ref cs1_to_ref 0 pwl(0 0 {1u*(end_1 + 10)} 0 {1u*(end_1 + 10) + 5n} {vdd}
+ {1u*(end_2 + 1.5)} {vdd} {1u*(end_2 + 1.5) + 5n} 0 {1u*(end_2 + 10)} 0 {1u*(end_2 + 10) + 5n} {vdd})
vcs_to_residue cs_to_residue 0 pwl(0 0 {1u*(end_1 + 2)} 0 {1u*(end_1 + 2) + 5n} {vdd}
+ {1u*(end_1 + 4.5)} {vdd} {1u*(end_1 + 4.5) + 5n} 0
+ {1u*(end_2 + 2)} 0 {1u*(end_2 + 2) + 5n} {vdd} {1u*(end_2 + 4.5)} {vdd} {1u*(end_2 + 4.5) + 5n} 0)

* Ladder at mid scale during the sample, the resets and the transfers, and at the forced code of each
* phase from cycles 27, 55 and 86 until the next reset. A line that turns off opens at the falling
* edge of the cycle before, one that turns on closes at the rising edge.
.param bit2_1={floor(code_1/4)} bit1_1={floor(code_1/2) - 2*floor(code_1/4)} bit0_1={code_1 - 2*floor(code_1/2)}
.param bit2_2={floor(code_2/4)} bit1_2={floor(code_2/2) - 2*floor(code_2/4)} bit0_2={code_2 - 2*floor(code_2/2)}
.param bit2_3={floor(code_3/4)} bit1_3={floor(code_3/2) - 2*floor(code_3/4)} bit0_3={code_3 - 2*floor(code_3/2)}
vhigh2 high2 0 pwl(0 {vdd} {1u*(start + 3.5)} {vdd} {1u*(start + 3.5) + 5n} {vdd*bit2_1}
+ {1u*(end_1 + 6)} {vdd*bit2_1} {1u*(end_1 + 6) + 5n} {vdd}
+ {1u*(end_1 + 16.5)} {vdd} {1u*(end_1 + 16.5) + 5n} {vdd*bit2_2}
+ {1u*(end_2 + 6)} {vdd*bit2_2} {1u*(end_2 + 6) + 5n} {vdd}
+ {1u*(end_2 + 16.5)} {vdd} {1u*(end_2 + 16.5) + 5n} {vdd*bit2_3})
vlow2 low2 0 pwl(0 0 {1u*(start + 4)} 0 {1u*(start + 4) + 5n} {vdd*(1 - bit2_1)}
+ {1u*(end_1 + 5.5)} {vdd*(1 - bit2_1)} {1u*(end_1 + 5.5) + 5n} 0
+ {1u*(end_1 + 17)} 0 {1u*(end_1 + 17) + 5n} {vdd*(1 - bit2_2)}
+ {1u*(end_2 + 5.5)} {vdd*(1 - bit2_2)} {1u*(end_2 + 5.5) + 5n} 0
+ {1u*(end_2 + 17)} 0 {1u*(end_2 + 17) + 5n} {vdd*(1 - bit2_3)})
vhigh1 high1 0 pwl(0 0 {1u*(start + 4)} 0 {1u*(start + 4) + 5n} {vdd*bit1_1}
+ {1u*(end_1 + 5.5)} {vdd*bit1_1} {1u*(end_1 + 5.5) + 5n} 0
+ {1u*(end_1 + 17)} 0 {1u*(end_1 + 17) + 5n} {vdd*bit1_2}
+ {1u*(end_2 + 5.5)} {vdd*bit1_2} {1u*(end_2 + 5.5) + 5n} 0
+ {1u*(end_2 + 17)} 0 {1u*(end_2 + 17) + 5n} {vdd*bit1_3})
vlow1 low1 0 pwl(0 {vdd} {1u*(start + 3.5)} {vdd} {1u*(start + 3.5) + 5n} {vdd*(1 - bit1_1)}
+ {1u*(end_1 + 6)} {vdd*(1 - bit1_1)} {1u*(end_1 + 6) + 5n} {vdd}
+ {1u*(end_1 + 16.5)} {vdd} {1u*(end_1 + 16.5) + 5n} {vdd*(1 - bit1_2)}
+ {1u*(end_2 + 6)} {vdd*(1 - bit1_2)} {1u*(end_2 + 6) + 5n} {vdd}
+ {1u*(end_2 + 16.5)} {vdd} {1u*(end_2 + 16.5) + 5n} {vdd*(1 - bit1_3)})
vhigh0 high0 0 pwl(0 0 {1u*(start + 4)} 0 {1u*(start + 4) + 5n} {vdd*bit0_1}
+ {1u*(end_1 + 5.5)} {vdd*bit0_1} {1u*(end_1 + 5.5) + 5n} 0
+ {1u*(end_1 + 17)} 0 {1u*(end_1 + 17) + 5n} {vdd*bit0_2}
+ {1u*(end_2 + 5.5)} {vdd*bit0_2} {1u*(end_2 + 5.5) + 5n} 0
+ {1u*(end_2 + 17)} 0 {1u*(end_2 + 17) + 5n} {vdd*bit0_3})
vlow0 low0 0 pwl(0 {vdd} {1u*(start + 3.5)} {vdd} {1u*(start + 3.5) + 5n} {vdd*(1 - bit0_1)}
+ {1u*(end_1 + 6)} {vdd*(1 - bit0_1)} {1u*(end_1 + 6) + 5n} {vdd}
+ {1u*(end_1 + 16.5)} {vdd} {1u*(end_1 + 16.5) + 5n} {vdd*(1 - bit0_2)}
+ {1u*(end_2 + 6)} {vdd*(1 - bit0_2)} {1u*(end_2 + 6) + 5n} {vdd}
+ {1u*(end_2 + 16.5)} {vdd} {1u*(end_2 + 16.5) + 5n} {vdd*(1 - bit0_3)})

* complementary lines, as the level shifters give them
eunity_b unity_b 0 vol='v(vdd) - v(unity)'
ecf_to_out_b cf_to_out_b 0 vol='v(vdd) - v(cf_to_out)'
ecf_to_vcm_b cf_to_vcm_b 0 vol='v(vdd) - v(cf_to_vcm)'
ecs1_to_in_b cs1_to_in_b 0 vol='v(vdd) - v(cs1_to_in)'
eladder_reset_b ladder_reset_b 0 vol='v(vdd) - v(ladder_reset)'
ecs1_to_a_b cs1_to_a_b 0 vol='v(vdd) - v(cs1_to_a)'
ecs7_to_a_b cs7_to_a_b 0 vol='v(vdd) - v(cs7_to_a)'
ecs1_to_vcm_b cs1_to_vcm_b 0 vol='v(vdd) - v(cs1_to_vcm)'
ecs7_to_vcm_b cs7_to_vcm_b 0 vol='v(vdd) - v(cs7_to_vcm)'
ecs1_left_vcm_b cs1_left_vcm_b 0 vol='v(vdd) - v(cs1_left_vcm)'
ecs7_left_vcm_b cs7_left_vcm_b 0 vol='v(vdd) - v(cs7_left_vcm)'
ecs1_to_ref_b cs1_to_ref_b 0 vol='v(vdd) - v(cs1_to_ref)'
ecs_to_residue_b cs_to_residue_b 0 vol='v(vdd) - v(cs_to_residue)'
ehigh2_b high2_b 0 vol='v(vdd) - v(high2)'
ehigh1_b high1_b 0 vol='v(vdd) - v(high1)'
ehigh0_b high0_b 0 vol='v(vdd) - v(high0)'
elow2_b low2_b 0 vol='v(vdd) - v(low2)'
elow1_b low1_b 0 vol='v(vdd) - v(low1)'
elow0_b low0_b 0 vol='v(vdd) - v(low0)'

* CMFB clocks, one phase a cycle from the rising to the falling edge
vcm1 cm1 0 pulse(0 {vdd} 0 5n 5n 495n 2u)
vcm2 cm2 0 pulse(0 {vdd} 1u 5n 5n 495n 2u)
ecm1_b cm1_b 0 vol='v(vdd) - v(cm1)'
ecm2_b cm2_b 0 vol='v(vdd) - v(cm2)'

* The CMFB sense nodes touch only capacitors and switches, so each run skips the operating point
* and starts from zero charge with the supplies up (uic), as the settle bench does.
* A truncation tolerance of 50 and a reltol of 2e-4 take two fifths fewer time points than the
* default of 7 and 1e-4 and moved no read by more than 13 uV input-referred. A step of up to
* 100 ns moved the held residues by 60 uV.
.options method=gear reltol=2e-4 klu trtol=50

.control
set num_threads=1
save outp outn

* three residues: phase-1 residues near 0.09, 0.17 and 0.31 V and phase-2 residues near 0.07, 0.21
* and 0.33 V, which leave the phase-3 reads between 0.15 and 0.32 V at all three corners; each code
* is the search's own, so every read lies within 0.4 V
* compose would read "0.5 -0.7" as one difference, so the inputs are set one by one
let inputs = vector(3)
let inputs[0] = -0.7087
let inputs[1] = 0.17195
let inputs[2] = 1.10824
compose first values 2 4 6
compose second values 6 4 1
compose third values 6 3 1
let residue = 0
repeat 3
  let level = inputs[residue]
  let d1 = first[residue]
  let d2 = second[residue]
  let d3 = third[residue]
  alterparam vin=$&level
  alterparam code_1=$&d1
  alterparam code_2=$&d2
  alterparam code_3=$&d3
  reset
  let t_stop = end_3*1u
  tran 10n $&t_stop 0 50n uic
  let out = v(outp) - v(outn)

  * Reads just before each search's last strobe and at the end of each residue sample, interpolated
  * here, because meas keeps seven digits.
  let times = vector(5)
  let times[0] = end_1 - 0.05
  let times[1] = end_1 + 5.45
  let times[2] = end_2 - 0.05
  let times[3] = end_2 + 5.45
  let times[4] = end_3 - 0.05
  let row = vector(6)
  let row[0] = level
  let index = 0
  repeat 5
    let t_read = times[index]*1u
    let before = time lt t_read
    let point = floor(length(before)*mean(before) + 0.5) - 1
    let row[index + 1] = out[point] + (out[point + 1] - out[point])*(t_read - time[point])/(time[point + 1] - time[point])
    let index = index + 1
  end

  * echo writes a vector with six digits, so each value is written from its integer parts
  set outputs = ""
  let index = 0
  repeat 6
    let value = row[index]
    set sign = ""
    if value < 0
      set sign = "-"
    end
    let nano = floor(abs(value)*1e9 + 0.5)
    let whole = floor(nano/1e9)
    let high = floor((nano - whole*1e9)/1e5)
    let low = nano - whole*1e9 - high*1e5
    set high_pad = "."
    if high < 1000
      set high_pad = ".0"
    end
    if high < 100
      set high_pad = ".00"
    end
    if high < 10
      set high_pad = ".000"
    end
    set low_pad = ""
    if low < 10000
      set low_pad = "0"
    end
    if low < 1000
      set low_pad = "00"
    end
    if low < 100
      set low_pad = "000"
    end
    if low < 10
      set low_pad = "0000"
    end
    set text = "$sign$&whole$high_pad$&high$low_pad$&low"
    if index = 0
      set input = "$text"
    else
      set outputs = "$outputs $text"
    end
    let index = index + 1
  end
  let number = residue + 1
  echo "info: residue $&number, vin $input V, codes $&d1 $&d2 $&d3, outputs$outputs V"
  let residue = residue + 1
end
.endc
.end
