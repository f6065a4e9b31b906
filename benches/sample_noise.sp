tracyc sampling noise of Cs1 through the input switch

.include ../cells/tg.spice

* The input source is ideal and Cs1's right plates sit on an ideal VCM, so the figure is the switch's
* kT/C alone; the OTA's noise in unity feedback comes from the ota_open_loop bench.
vsupply vdd 0 {vdd}
von on 0 {vdd}
voff on_b 0 0
vcm_source vcm 0 {1.6 + 0}
vinput input 0 dc {1.6 + 0} ac 1

xswitch input left on on_b vdd 0 tg
xcs1_1 left vcm cap_cmim w=12.5u l=12.5u
xcs1_2 left vcm cap_cmim w=12.5u l=12.5u

.control
set num_threads=1
noise v(left, vcm) vinput dec 20 1 100g
let half_uv = onoise_total*1e6
let differential_uv = sqrt(2)*half_uv
echo "info: one half $&half_uv uV rms"
echo "sample_noise_uv = $&differential_uv"
.endc
.end
