tracyc one conversion, from reset or after a mode change

.include ../cells/tracyc.spice

* modes; the judged conversion is the first from reset unless one is set
* first_mv within +/-1600 mV: a whole conversion of first_mv from reset, then the judged one of vin_mv
* cut_us above 0: RST_N falls at cut_us for three cycles, and the judged conversion starts at its release
* shift_us is how much later the judged conversion runs than the first from the release at 0.2 us
.param sag=0 first_mv=1e6 cut_us=0
.param pair = {abs(first_mv) <= 1600}
.param cut = {cut_us > 0}
.param release_us = {cut ? cut_us + 3 : 0.2}
.param shift_us = {pair ? 100 : release_us - 0.2}
.csparam pair = {pair}
.csparam cut = {cut}
.csparam shift_us = {shift_us}

* supplies and references; with sag=1 VDD falls from 3.6 V to 3.0 V in 3 us once phase 2 has stored
* the OTA offset and starts its transfer (cycle 47 begins at 49 us, plus the shift), whatever the corner's vdd
vsupply vdd_s 0 pwl(0 {sag ? 3.6 : vdd} {49.5u + shift_us*1u} {sag ? 3.6 : vdd} {52.5u + shift_us*1u} {sag ? 3.0 : vdd})
rsupply vdd_s vdd 1
vdigital vddd 0 {vddd}
vrefp_source vrefp_s 0 {2.4 + 0}
vrefn_source vrefn_s 0 {0.8 + 0}
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20

* differential input about 1.6 V through the source impedance of a divider tap
* with first_mv set, the source steps to vin_mv at 100.2 us, in the first margin cycle (cycle 98 begins at 100 us),
* after the last strobe and before the second conversion's sample; times past the end of a run never act
.param first = {pair ? first_mv : vin_mv}
.param change = {pair ? 100.2u : 1}
vinp_source vinp_s 0 pwl(0 {1.6 + first/2000} {change} {1.6 + first/2000} {change + 5n} {1.6 + vin_mv/2000})
vinn_source vinn_s 0 pwl(0 {1.6 - first/2000} {change} {1.6 - first/2000} {change + 5n} {1.6 - vin_mv/2000})
rinp vinp_s vinp 10k
rinn vinn_s vinn 10k
vinput_mv input_mv 0 {vin_mv}

* 1 MHz clock with 5 ns edges; the reset synchroniser passes a release on at the second rising edge,
* so the first conversion's cycle 0 ends at 3 us
* a cut is meant to fall, like each release, 0.2 us after a rising clock edge
vclock clk_s 0 pulse(0 {vddd} 0 5n 5n 495n 1u)
rclock clk_s clk 100
.param cut_start = {cut ? cut_us*1u : 1}
.param cut_end = {cut ? release_us*1u : 1.1}
vreset rst_s 0 pwl(0 0 0.2u 0 0.205u {vddd} {cut_start} {vddd} {cut_start + 5n} 0 {cut_end} 0 {cut_end + 5n} {vddd})
rreset rst_s rst_n 100

* trim code; the mid code unless the convert bench's trim procedure sets it
.param trim_code=4
vtrim2 trim2 0 {vddd*floor(trim_code/4)}
vtrim1 trim1 0 {vddd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim0 trim0 0 {vddd*(trim_code - 2*floor(trim_code/2))}

xdut vdd 0 vddd vrefp vrefn vinp vinn clk rst_n trim2 trim1 trim0
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid tracyc

* The controller drives its reset state only after time zero, so at an operating point every switch
* would be open and node A, the ladder and the CMFB would float. The run therefore starts from zero
* charge on every node with the supplies up and RST_N low (uic); the bias starts within 2.5 us and
* everything settles during the 22-cycle sample.
* XSPICE tightens trtol to 1 where bridges are present. A truncation tolerance of 50 lets the step
* grow along the flat stretches between edges: against 7 it halves the time points, and over the
* 18 conversions of CI it moved no code and no strobe voltage by more than 0.13 mV input-referred.
* At 100 the slow_cold conversion of -403.125 mV stopped with "timestep too small" 8.7 ns into
* its start-up.
* KLU left the codes of all 18 conversions of CI as Sparse gave them and moved no strobe voltage by
* more than 0.1 mV, in a sixth less time. A looser reltol of 2e-4, or the trapezoidal method, stalls
* with "timestep too small" where the comparator's latch flips, in CI or at the crossings.
.options method=gear reltol=1e-4 xtrtol=50 klu

.control
save dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid input_mv vdd vddd
+ i(vsupply) i(vdigital) xdut.xanalog.outp xdut.xanalog.outn
set usable = 1
if pair & cut
  set usable = 0
  echo "error: first_mv and cut_us set together"
end

* every time below is that of the first conversion from reset plus the shift
let t_stop = 103u + shift_us*1u

* The step may grow to 50 ns between edges. The default cap of one print step, 10 ns, cost a fifth
* more CPU time and moved no strobe voltage by more than 0.15 mV. The first step follows the print
* step: with 10 ns, conversions at trim code 1 stopped with "timestep too small" 8.7 ns into the
* start-up; with 1 ns they run through, and their reads agree within 5 uV with a run whose trim lines
* ramp up over 20 ns.
tran 1n $&t_stop 0 50n uic

* a run that stopped short
* The deck cannot run the transient again at a tighter truncation tolerance: the controller's Icarus
* library runs once in a process, and a second tran, after reset too, goes on with the controller's
* ports dead and no error. The command bench convert makes each retry a run of its own.
let t_end = time[length(time)-1]
if t_end < t_stop - 1n
  set usable = 0
  echo "error: the transient stopped at $&t_end s of $&t_stop s"
end

* DOUT of the judged conversion updates when its cycle 98 begins
let t_start = shift_us*1u
let t_code = 101u + t_start
let t_search = 50u + t_start
meas tran valid_at when v(valid)=0.5*v(vddd) rise=1 td=$&t_search
let half = 0.5*v(vddd)
let dout_code = 256*(v(dout8) gt half) + 128*(v(dout7) gt half) + 64*(v(dout6) gt half) + 32*(v(dout5) gt half) + 16*(v(dout4) gt half) + 8*(v(dout3) gt half) + 4*(v(dout2) gt half) + 2*(v(dout1) gt half) + (v(dout0) gt half)
meas tran code find dout_code at=$&t_code
meas tran vin find v(input_mv) at=$&t_code
let ideal = floor(vin/6.25) + 256
let error = abs(code - ideal)

* one valid pulse for each whole conversion; a cut conversion has none
let valid_late = valid_at - t_start - 100u
let above = v(valid) gt half
let rises = above[1,length(above)-1] gt above[0,length(above)-2]
let valid_count = length(rises)*mean(rises)
echo "info: ideal code $&ideal, valid at $&valid_at s, $&valid_count valid pulses in the run"
if abs(valid_late) > 50n
  set usable = 0
  echo "error: the judged conversion's valid came $&valid_late s after cycle 98"
end
if abs(valid_count - 1 - pair) > 0.5
  set usable = 0
  echo "error: $&valid_count valid pulses where the mode has one a conversion"
end
if pair
  let first_read = 101u
  meas tran first_code find dout_code at=$&first_read
  echo "info: first conversion code $&first_code"
end
if $usable = 1
  echo "error_lsb = $&error"
end

* average power over the hundred cycles of the conversion
let t_power = 3u + t_start
meas tran supply_current avg i(vsupply) from=$&t_power to=$&t_stop
meas tran supply avg v(vdd) from=$&t_power to=$&t_stop
meas tran digital_current avg i(vdigital) from=$&t_power to=$&t_stop
let power = -supply_current*supply*1e6
let digital_power = -digital_current*v(vddd)[0]*1e6
if $usable = 1
  echo "power_uw = $&power"
end
echo "info: vddd power $&digital_power uW"

* differential output just before each strobe and at the end of each residue sample, a check of
* settling; during a strobe the comparator kicks the outputs by about 14 mV
let out = xdut.xanalog.outp - xdut.xanalog.outn
let t_read = 31.95u + t_start
meas tran phase1_bit2 find out at=$&t_read
let t_read = 35.95u + t_start
meas tran phase1_bit1 find out at=$&t_read
let t_read = 39.95u + t_start
meas tran phase1_bit0 find out at=$&t_read
let t_read = 45.45u + t_start
meas tran residue_1 find out at=$&t_read
let t_read = 56.95u + t_start
meas tran phase2_bit2 find out at=$&t_read
let t_read = 63.95u + t_start
meas tran phase2_bit1 find out at=$&t_read
let t_read = 70.95u + t_start
meas tran phase2_bit0 find out at=$&t_read
let t_read = 76.45u + t_start
meas tran residue_2 find out at=$&t_read
let t_read = 87.95u + t_start
meas tran phase3_bit2 find out at=$&t_read
let t_read = 93.95u + t_start
meas tran phase3_bit1 find out at=$&t_read
let t_read = 98.95u + t_start
meas tran phase3_bit0 find out at=$&t_read
.endc
.end
