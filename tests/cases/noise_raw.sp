one kit resistor and one ideal resistor
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
xr n 0 0 sky130_fd_pr__res_high_po w=2.85 l=174.2
rr2 n 0 20k
ii 0 n dc 1u ac 1
.control
set filetype=ascii
noise v(n) ii dec 1 1 100 1
setplot noise1
write noise_raw.txt
.endc
.end
