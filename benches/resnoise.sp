res_high_po thermal noise against an ideal resistor
* ------------------------------------------------------------------------------
* resnoise.sp   thermal noise of the kit's poly resistors
* ------------------------------------------------------------------------------
* The kit's resistor models carry isnoisy=0, which this ngspice ignores. Each
* unit of the macro is checked here against an ideal 20 kOhm resistor at the
* same temperature, so a kit or simulator change that silences the resistors
* shows up as a ratio far from 1.

* ------------------------------------------------------------------------------
* Units of the macro, each fed 1 uA
* ------------------------------------------------------------------------------
* core segment, PTAT tap unit, amplifier bias resistor
xrcore ncore 0 0 sky130_fd_pr__res_high_po w=2.85 l=174.2
xrptat nptat 0 0 sky130_fd_pr__res_high_po w=0.69 l=5.47
xramp  namp  0 0 sky130_fd_pr__res_high_po w=0.35 l=198
rideal nideal 0 20k

icore  0 ncore  dc 1u ac 1
iptat  0 nptat  dc 1u ac 1
iamp   0 namp   dc 1u ac 1
iideal 0 nideal dc 1u ac 1

.control
set num_threads=1
op
* Plots change with every analysis, so values are carried as variables.
let ohm = v(ncore) / 1u
set rcore = $&ohm
let ohm = v(nptat) / 1u
set rptat = $&ohm
let ohm = v(namp) / 1u
set ramp = $&ohm
let ohm = v(nideal) / 1u
set rideal = $&ohm

* ------------------------------------------------------------------------------
* Temperature from the ideal resistor
* ------------------------------------------------------------------------------
noise v(nideal) iideal dec 1 1k 10k
setplot noise1
let fourkt = onoise_spectrum[0]^2 / $rideal
set fourkt = $&fourkt
let temp_c = fourkt / (4 * 1.380649e-23) - 273.15
echo "res_noise_temp_c = $&temp_c"

* ------------------------------------------------------------------------------
* Kit units against 4kTR
* ------------------------------------------------------------------------------
noise v(ncore) icore dec 1 1k 10k
setplot noise3
let ratio = onoise_spectrum[0]^2 / ($fourkt * $rcore)
echo "res_noise_ratio = $&ratio"
echo "res_core_ohm = $rcore"

noise v(nptat) iptat dec 1 1k 10k
setplot noise5
let ratio = onoise_spectrum[0]^2 / ($fourkt * $rptat)
echo "res_noise_ratio = $&ratio"
echo "res_ptat_ohm = $rptat"

noise v(namp) iamp dec 1 1k 10k
setplot noise7
let ratio = onoise_spectrum[0]^2 / ($fourkt * $ramp)
echo "res_noise_ratio = $&ratio"
echo "res_amp_ohm = $ramp"
.endc
.end
