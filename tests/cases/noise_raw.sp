one kit resistor and one ideal resistor
* ------------------------------------------------------------------------------
* noise_raw.sp   writes the ascii raw case noise_raw_known.txt
* ------------------------------------------------------------------------------
* Run by plain ngspice with the kit's library, outside signoff.
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
xr n 0 0 sky130_fd_pr__res_high_po w=2.85 l=174.2
rr2 n 0 20k
ii 0 n dc 1u ac 1

.control
set filetype=ascii
noise v(n) ii dec 1 1 100 1
setplot noise1
write noise_raw_known.txt
.endc
.end
