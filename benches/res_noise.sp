Poly resistor noise and voltage coefficient

* core unit with 20 uA through it
IRUN 0 a dc 20u ac 1
XRUN a 0 0 sky130_fd_pr__res_high_po W=0.69 L=100

* same unit across the supply, then across 0.1 V
VSTEP b 0 dc {vdd}
XSTEP b 0 0 sky130_fd_pr__res_high_po W=0.69 L=100

* ideal resistor, set to the unit's value below
IREF 0 c dc 0 ac 1
RREF c 0 1k

.control
* resistance at 20 uA and across the supply
op
set supplyplot = $curplot
let res_ohm = v(a) / 20e-6
let res_supply = v(b) / -i(vstep)
print res_ohm
alter rref = res_ohm
let res_ideal_ohm = @rref[resistance]
print res_ideal_ohm

* resistance across 0.1 V
alter vstep dc = 0.1
op
let res_low = 0.1 / -i(vstep)
let res_vcoef_ppm_per_v = 1e6 * ({$supplyplot}.res_supply / res_low - 1) / ({$supplyplot}.v(b) - 0.1)
print res_vcoef_ppm_per_v

* noise of the unit at 20 uA
* Flicker noise would make the density at 1 Hz exceed that at 10 kHz, and grow with the current.
noise v(a) irun dec 10 1 1e4
setplot previous
set unitplot = $curplot
let unit_1hz = onoise_spectrum[0]
let unit_10khz = onoise_spectrum[length(onoise_spectrum) - 1]

* noise of the ideal resistor
noise v(c) iref dec 10 1 1e4
setplot previous
let ideal_10khz = onoise_spectrum[length(onoise_spectrum) - 1]

* densities against the ideal resistor
let noise_1hz_nv_rthz = 1e9 * {$unitplot}.unit_1hz
let noise_10khz_nv_rthz = 1e9 * {$unitplot}.unit_10khz
let noise_ideal_nv_rthz = 1e9 * ideal_10khz
let noise_1hz_over_ideal = {$unitplot}.unit_1hz / ideal_10khz
let noise_10khz_over_ideal = {$unitplot}.unit_10khz / ideal_10khz
print noise_1hz_nv_rthz noise_10khz_nv_rthz noise_ideal_nv_rthz
print noise_1hz_over_ideal noise_10khz_over_ideal
.endc
.end
