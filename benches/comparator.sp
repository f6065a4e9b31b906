comparator offset, input capacitance and decision time
.param vd=0 vpre=0 vstep=0

* offset_only=1 searches after the low prior alone and stops there, for the model's block figures
.param offset_only=0
.csparam offset_only={offset_only}
.options method=gear reltol=1e-4 trtol=1

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* ota outputs: 2 kohm and 2 pF a side, common mode 1.6 V
* the prior difference vpre holds for the first strobe, the test difference vd for the second;
* vstep lifts inp once in reset and once in the decided state, for its capacitance
vip sp 0 dc {1.6+vpre/2} pwl(0 {1.6+vpre/2} 2.5u {1.6+vpre/2} 2.6u {1.6+vd/2} 3u {1.6+vd/2} 3.02u {1.6+vd/2+vstep}
+ 5u {1.6+vd/2+vstep} 5.02u {1.6+vd/2+2*vstep})
vin sn 0 dc {1.6-vpre/2} pwl(0 {1.6-vpre/2} 2.5u {1.6-vpre/2} 2.6u {1.6-vd/2})
rp sp inp 2k
rn sn inn 2k
cp inp 0 2p
cn inn 0 2p

* strobe from a level shifter, 1 us high every 4 us
vs st 0 dc 0 pulse(0 {vdd} 0.5u 10n 10n 1u 4u)
vsb stb 0 dc {vdd} pulse({vdd} 0 0.5u 10n 10n 1u 4u)
rs st strobe 1k
rsb stb strobe_b 1k

xdut inp inn strobe strobe_b out vddd vdd 0 comparator

* digital input of the controller
cl out 0 10f

.control
set num_threads=1
save v(inp) v(inn) v(strobe) v(out) i(vdd) i(vddd)
setplot const
let failed = 0

* search range; the odd upper end keeps every probe off zero,
* where the matched nominal circuit would never decide
let lo_limit = -10m
let hi_limit = 10.37m

* one trial: a decision at vpre, then a fresh one at vd after a full reset
* checked: both decisions valid, the second held through the next reset
* two range checks, then eleven halvings to a 10 uV bracket
let found = vector(2)
let prior = vector(2)
let prior[0] = -0.1
let prior[1] = 0.1
let side = 0
let priors = 2 - offset_only
repeat $&priors
  setplot const
  let pv = prior[side]
  let lo = lo_limit
  let hi = hi_limit
  let trial = 0
  repeat 13
    setplot const
    if trial = 0
      let probe = lo
    else
      if trial = 1
        let probe = hi
      else
        let probe = (lo + hi) / 2
      end
    end
    alterparam vpre = $&pv
    alterparam vd = $&probe
    reset
    tran 2n 6u 0 10n
    let first = -1
    let decided = -1
    let held = -1
    meas tran first find v(out) at=1.45u > /dev/null
    meas tran decided find v(out) at=5.45u > /dev/null
    meas tran held find v(out) at=5.95u > /dev/null
    let level = v(vddd)[0]
    set first_text = "$&first"
    set decided_text = "$&decided"
    set held_text = "$&held"
    set level_text = "$&level"
    destroy all
    setplot const
    let level = $level_text
    let first = $first_text
    let decided = $decided_text
    let held = $held_text
    let expected = 0
    if pv > 0
      let expected = level
    end
    let bit = 0
    if decided > (level / 2)
      let bit = 1
    end
    let valid = 1
    if abs(first - expected) > (0.1 * level)
      let valid = 0
    end
    if abs(decided - level * bit) > (0.1 * level)
      let valid = 0
    end
    if abs(held - decided) > (0.1 * level)
      let valid = 0
    end
    if valid = 0
      echo "error: no valid decision at vd $&probe V after prior $&pv V"
      let failed = 1
      break
    end
    if trial = 0
      if bit = 1
        echo "error: offset below the search range, decides 1 at $&probe V"
        let failed = 1
        break
      end
    end
    if trial = 1
      if bit = 0
        echo "error: offset above the search range, decides 0 at $&probe V"
        let failed = 1
        break
      end
    end
    if trial > 1
      if bit = 1
        let hi = probe
      else
        let lo = probe
      end
    end
    let trial = trial + 1
  end
  if failed = 1
    break
  end
  if hi - lo > 0.05m
    echo "error: search did not converge, bracket $&lo to $&hi V"
    let failed = 1
    break
  end
  let threshold = (lo + hi) / 2
  let width = hi - lo
  let found[side] = threshold
  echo "info: threshold after prior $&pv V is $&threshold V, bracket $&width V"
  let side = side + 1
end

* both histories must agree within the resolution
if (failed = 0) & (offset_only = 0)
  let hysteresis = found[1] - found[0]
  let hysteresis_mv = hysteresis * 1000
  echo "info: thresholds after the two priors differ by $&hysteresis_mv mV"
  if abs(hysteresis) > 0.05m
    echo "error: thresholds after the two priors differ by $&hysteresis V"
    let failed = 1
  end
end

* decision time at 0.3 mV overdrive both ways, with charge per strobe
if (failed = 0) & (offset_only = 0)
  let offset = (found[0] + found[1]) / 2
  let delays = vector(2)
  let run = 0
  repeat 2
    setplot const
    let pv = prior[run]
    let probe = offset + 0.3m
    set edge = rise
    if pv > 0
      let probe = offset - 0.3m
      set edge = fall
    end
    set pv_text = "$&pv"
    set probe_text = "$&probe"
    alterparam vpre = $&pv
    alterparam vd = $&probe
    reset
    tran 1n 8u 0 5n
    let half_vdd = v(vdd)[0] / 2
    let half_vddd = v(vddd)[0] / 2
    let t_strobe = -1
    let t_out = -1
    meas tran t_strobe when v(strobe)=$&half_vdd rise=2 > /dev/null
    meas tran t_out when v(out)=$&half_vddd $edge=1 from=4.4u > /dev/null
    if (t_strobe < 0) | (t_out < t_strobe)
      echo "error: no output edge after the test strobe, prior $pv_text V"
      let failed = 1
      break
    end

    * supply charge over one 4 us strobe cycle, and the idle currents
    let q_vdd = 1
    let q_vddd = 1
    let i_decided = 1
    let i_reset = 1
    meas tran q_vdd integ i(vdd) from=4u to=8u > /dev/null
    meas tran q_vddd integ i(vddd) from=4u to=8u > /dev/null
    meas tran i_decided avg i(vdd) from=5.3u to=5.5u > /dev/null
    meas tran i_reset avg i(vdd) from=7.5u to=7.9u > /dev/null
    if (q_vdd > 0.5) | (q_vddd > 0.5) | (i_decided > 0.5) | (i_reset > 0.5)
      echo "error: supply measures failed, prior $pv_text V"
      let failed = 1
      break
    end

    * kick-back on the source up to the output edge, and what is left at the next strobe
    let diff_in = v(inp) - v(inn) - $probe_text
    let kick_high = -1
    let kick_low = 1
    let kick_cm = -1
    let kick_left = -1
    meas tran kick_high max diff_in from=$&t_strobe to=$&t_out > /dev/null
    meas tran kick_low min diff_in from=$&t_strobe to=$&t_out > /dev/null
    meas tran kick_cm max v(inp) from=$&t_strobe to=$&t_out > /dev/null
    meas tran kick_left find diff_in at=7.9u > /dev/null
    if (kick_high < kick_low) | (kick_cm < 0)
      echo "error: kick-back measures failed, prior $pv_text V"
      let failed = 1
      break
    end

    let delay = t_out - t_strobe
    let delay_ns = delay * 1e9
    let q_pc = -q_vdd * 1e12
    let i_conversion_ua = -q_vdd * 9 / 100u * 1e6
    let i_decided_na = -i_decided * 1e9
    let i_reset_na = -i_reset * 1e9
    let q_vddd_fc = -q_vddd * 1e15
    let kick_high_mv = kick_high * 1000
    let kick_low_mv = kick_low * 1000
    let kick_cm_mv = (kick_cm - 1.6) * 1000
    let kick_left_uv = kick_left * 1e6
    echo "info: prior $pv_text V: delay $&delay_ns ns, vdd charge $&q_pc pC a strobe, $&i_conversion_ua uA over a conversion of 9 strobes"
    echo "info: prior $pv_text V: vdd idle $&i_decided_na nA decided, $&i_reset_na nA in reset; vddd charge $&q_vddd_fc fC a strobe"
    echo "info: prior $pv_text V: kick-back before the output edge $&kick_low_mv to $&kick_high_mv mV differential, $&kick_cm_mv mV common mode on inp, $&kick_left_uv uV left at 7.9 us"
    set delay_text = "$&delay"
    destroy all
    setplot const
    let delays[run] = $delay_text
    let run = run + 1
  end
end

* input capacitance of inp in reset and in the decided state
* charge drawn for a 10 mV lift, less that of the same run without it;
* cp is taken out so that the source current is the pin current alone
if (failed = 0) & (offset_only = 0)
  let charge = vector(4)
  let lift = vector(2)
  let lift[0] = 10m
  let lift[1] = 0
  let run = 0
  repeat 2
    setplot const
    let step = lift[run]
    alterparam vpre = 50m
    alterparam vd = 50m
    alterparam vstep = $&step
    reset
    alter cp = 1e-18
    tran 1n 5.45u 0 5n
    let q_reset = 1
    let q_decided = 1
    meas tran q_reset integ i(vip) from=2.95u to=3.45u > /dev/null
    meas tran q_decided integ i(vip) from=4.95u to=5.45u > /dev/null
    let level = v(vddd)[0]
    let bit = 1
    meas tran bit find v(out) at=5.4u > /dev/null
    set q_reset_text = "$&q_reset"
    set q_decided_text = "$&q_decided"
    set bit_text = "$&bit"
    set level_text = "$&level"
    destroy all
    setplot const
    if ($q_reset_text > 0.5) | ($q_decided_text > 0.5) | ($bit_text < 0.9 * $level_text)
      echo "error: capacitance run did not reach the decided state or a measure failed"
      let failed = 1
      break
    end
    let charge[2 * run] = $q_reset_text
    let charge[2 * run + 1] = $q_decided_text
    let run = run + 1
  end
end
if (failed = 0) & (offset_only = 0)
  let c_reset = (charge[2] - charge[0]) / 10m
  let c_decided = (charge[3] - charge[1]) / 10m
  let c_reset_ff = c_reset * 1e15
  let c_decided_ff = c_decided * 1e15
  echo "info: inp capacitance $&c_reset_ff fF in reset, $&c_decided_ff fF decided"
  if (c_reset < 10f) | (c_decided < 10f)
    echo "error: implausible input capacitance"
    let failed = 1
  end
end

if (failed = 0) & (offset_only = 1)
  let offset_mv = found[0] * 1000
  echo "offset_mv = $&offset_mv"
  quit 0
end
if failed = 0
  let offset_mv = offset * 1000
  let cin_ff = c_reset_ff
  if c_decided_ff > c_reset_ff
    let cin_ff = c_decided_ff
  end
  let decision_ns = delays[0] * 1e9
  if delays[1] > delays[0]
    let decision_ns = delays[1] * 1e9
  end
  echo "offset_mv = $&offset_mv"
  echo "cin_ff = $&cin_ff"
  echo "decision_ns = $&decision_ns"
else
  echo "error: comparator bench failed, no figure printed"
  quit 1
end
.endc
.end
