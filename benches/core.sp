bgr_core operating point with the core loop closed
* ------------------------------------------------------------------------------
* core.sp   VO of the drawn core, loop closed by its amplifier
* ------------------------------------------------------------------------------
* The amplifier and the start-up are schematics that close the loop; only the
* core comes from its layout. The PTAT tap is held at code 16, mid-range.
.include $ROOT/ip/bgr_coreamp.spice
.include $ROOT/ip/bgr_startup.spice

.param pcode=16

* ------------------------------------------------------------------------------
* Supply and select bits
* ------------------------------------------------------------------------------
vvdd vdd 0 {vdd}
ven  en  0 {vdd}
vp4 p4 0 {vdd*(floor(pcode/16)-2*floor(pcode/32))}
vp3 p3 0 {vdd*(floor(pcode/8)-2*floor(pcode/16))}
vp2 p2 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
vp1 p1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vp0 p0 0 {vdd*(pcode-2*floor(pcode/2))}

* ------------------------------------------------------------------------------
* Core, amplifier and start-up
* ------------------------------------------------------------------------------
xcore vdd 0 vo sa sb va p4 p3 p2 p1 p0 bgr_core
xamp  vdd 0 en iba1 sa sb vo bgr_coreamp cc=3 rz=1
xsu   vdd 0 en vo sa sb core_ok iba1 iba2 ibc1 ibc2 bufen bgr_startup

* unused bias outputs, about 0.1 V each
rba2 iba2 0 200k
rbc1 ibc1 0 200k
rbc2 ibc2 0 200k

.control
set num_threads=1
save vo sa sb va core_ok
op
let offset_mv = 1000*(v(sa)-v(sb))
echo "vo_v = $&v(vo)"
echo "va_v = $&v(va)"
echo "offset_mv = $&offset_mv"
echo "core_ok = $&v(core_ok)"
.endc
.end
