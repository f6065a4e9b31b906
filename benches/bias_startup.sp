bias start-up from a fast and a slow supply ramp
.param tramp=1u

* supply through its source impedance
vsup supply 0 pwl(0 0 {tramp} {vdd})
rsup supply vdd 100
cdec vdd 0 20p

* ota input bias diode as the load
xload pd pd vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmeas pd iota 0

xdut iota vdd 0 bias

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) i(vmeas) i(vsup)
let fails = 0

* fast ramp
tran 10n 60u 0 20n
let vend = v(vdd)[length(v(vdd)) - 1]
let t90 = -1
meas tran t90 when v(vdd)=0.9*vend rise=1 > /dev/null
let ifinal = -1
meas tran ifinal avg i(vmeas) from=55u to=60u > /dev/null
let iddfinal = 1
meas tran iddfinal avg i(vsup) from=55u to=60u > /dev/null
let iearlier = -1
meas tran iearlier avg i(vmeas) from=50u to=55u > /dev/null
let drift = abs(ifinal - iearlier)
if t90 le 0
  echo "error: fast ramp: the supply never reached 90 % of its final value"
  let fails = fails + 1
else
  if ifinal le 0.1u or iddfinal ge 0
    let time_us = (60u - t90) * 1e6
    echo "info: fast ramp: the bias current never started (final $&ifinal A), so time_us is the whole run after the ramp"
    print time_us
  else
    if drift gt 0.01 * ifinal
      echo "error: fast ramp: the run ends before the current settles (drift $&drift A)"
      let fails = fails + 1
    else
      let outside = abs(i(vmeas) - ifinal) gt 0.05 * ifinal
      let tlast = vecmax(time * outside)
      let settle = tlast - t90
      if settle lt 0
        let settle = 0
      end
      let time_us = settle * 1e6
      let iota_ua = ifinal * 1e6
      let idd_ua = -iddfinal * 1e6
      echo "info: fast ramp iota_ua $&iota_ua idd_ua $&idd_ua"
      print time_us
    end
  end
end

* slow ramp
alterparam tramp=1m
reset
tran 100n 1.06m 0 0.5u
let vend = v(vdd)[length(v(vdd)) - 1]
let t90 = -1
meas tran t90 when v(vdd)=0.9*vend rise=1 > /dev/null
let ifinal = -1
meas tran ifinal avg i(vmeas) from=1.05m to=1.06m > /dev/null
let iddfinal = 1
meas tran iddfinal avg i(vsup) from=1.05m to=1.06m > /dev/null
let iearlier = -1
meas tran iearlier avg i(vmeas) from=1.04m to=1.05m > /dev/null
let drift = abs(ifinal - iearlier)
if t90 le 0
  echo "error: slow ramp: the supply never reached 90 % of its final value"
  let fails = fails + 1
else
  if ifinal le 0.1u or iddfinal ge 0
    let time_us = (1.06m - t90) * 1e6
    echo "info: slow ramp: the bias current never started (final $&ifinal A), so time_us is the whole run after the ramp"
    print time_us
  else
    if drift gt 0.01 * ifinal
      echo "error: slow ramp: the run ends before the current settles (drift $&drift A)"
      let fails = fails + 1
    else
      let outside = abs(i(vmeas) - ifinal) gt 0.05 * ifinal
      let tlast = vecmax(time * outside)
      let settle = tlast - t90
      if settle lt 0
        let settle = 0
      end
      let time_us = settle * 1e6
      let iota_ua = ifinal * 1e6
      let idd_ua = -iddfinal * 1e6
      echo "info: slow ramp iota_ua $&iota_ua idd_ua $&idd_ua"
      print time_us
    end
  end
end

if fails gt 0
  quit 1
end
.endc
.end
