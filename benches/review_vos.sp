core amplifier input offset, unity-gain follower
* ------------------------------------------------------------------------------
* review_vos.sp   input offset of the core amplifier instance
* ------------------------------------------------------------------------------
* The follower output minus its input is the whole input-referred offset,
* systematic part included. Run with samples for its spread.

.param vcm=0.8

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------
vvdd vdd 0 {vdd}
ven  en  0 {vdd}
iib  vdd ib dc 0.5u
vinp inp 0 {vcm}

* ------------------------------------------------------------------------------
* Core amplifier as a follower
* ------------------------------------------------------------------------------
* The load draws the 5 uA that the core branches take at VO.
xamp  vdd 0 en ib inp out out bgr_coreamp cc=3 rz=1
rload out 0 160k
cload out 0 1p

.control
set num_threads=1
save inp out
op
let vos_mv = 1000*(v(out)-v(inp))
echo "vos_mv = $&vos_mv"
echo "out_v = $&v(out)"
.endc
.end
