* ------------------------------------------------------------------------------
* bgr_startup.spice   bias generator, core kick and CORE_OK latch
* ------------------------------------------------------------------------------
* The VO detector trips at VGS plus a PTAT drop on a high-po resistor, near
* 1.0 V with opposite drifts, so kick release does not depend on the core.
* CORE_OK is set once VDD and VO are above their levels and SB has come within
* about 10 mV of SA (ratioed input pair), then latched until EN falls or VDD
* drops below its level. It is passed on only once the reference delay after
* BUFEN has run.

.subckt bgr_startup VDD VSS EN VO SA SB CORE_OK IBAMP1 IBAMP2 IBCMP1 IBCMP2 BUFEN

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xenp   enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ logic, long for leakage
xenn   enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic, long for leakage

* ------------------------------------------------------------------------------
* Beta multiplier, 0.5 uA a branch
* ------------------------------------------------------------------------------
xbp1  vn  vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror unit, 0.5 uA
xbp2  vp  vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror unit, diode
xbn1  vn  vn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ unit, near weak inversion
xbn2a vp  vn rs  VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ eight units, K = 8
xbn2b vp  vn rs  VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2c vp  vn rs  VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2d vp  vn rs  VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2e vp  vn rs  VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2f vp  vn rs  VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2g vp  vn rs  VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2h vp  vn rs  VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbr   rs  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150                                       $ sets 0.5 uA at tt

* disable
xbpoff vp EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnoff vn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up, su stays high until vn has come up
xsup1 sum1 enb VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, low VT so it works at low VDD
xsup2 sum2 enb sum1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series
xsup3 su   enb sum2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsun  su  vn  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ twice xbn1, outruns the pull-up
xsuoff su enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuk  vp  su  vn  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ start-up injector

* ------------------------------------------------------------------------------
* Bias outputs
* ------------------------------------------------------------------------------
xoa1  IBAMP1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xoa2  IBAMP2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xoc1  IBCMP1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xoc2  IBCMP2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit

* ------------------------------------------------------------------------------
* VO detector, vh high once VO is above about 1.0 V
* ------------------------------------------------------------------------------
* vh is pulled up only by current that xdn conducts, so it stays low while the
* bias is still dead and VDD is low.
xdn   dp  VO  rd  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, VGS drift near -1 mV/K
xdr   rd  VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                       $ PTAT drop of about 0.25 V
xdpd  dp  dp  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror unit
xdpm  vh  dp  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror unit
xdref vh  vn  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ half of xbn1, 0.25 uA reference
xdoff vh  enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vhb = NOT vh
xvhp  vhb vh  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvhn  vhb vh  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* VDD detector, vs high once VDD is above about 1.5 V at ss_cold
* ------------------------------------------------------------------------------
* The branch conducts only once VDD covers a VSG, a VGS and the drop on xsdr,
* and its sink caps it at 0.25 uA. Without bias the sink is off, so vs stays
* low. The level must trail the core loop's settling (the loop rings for about
* 90 us when it starts to regulate) and stay clear of the 1.62 V minimum
* supply, where a level within 80 mV left the operating point without a clear
* state. A low-VT diode and a larger PTAT drop on xsdr narrow its spread to
* 1.51 V at ss_cold and 1.31 V at ff_hot.
xsdp  sp  sp  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror unit, diode
xsdn  sp  sp  sn  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low VT, strong inversion, small drift over corners
xsdr  sn  sn2 VSS sky130_fd_pr__res_high_po w=0.35 l=2100                                      $ about 2.1 MOhm, PTAT drop lifts the hot level
xsds  sn2 vn  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ half of xbn1, 0.25 uA limit
xspm  vs  sp  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror unit
xsref vs  vn  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ about 0.125 uA reference
xsoff vs  enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvs  VSS vs  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ holds vs low while VDD ramps

* vsb = NOT vs
xvsp  vsb vs  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvsn  vsb vs  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* SA-SB detector, x high once SB > SA - 10 mV
* ------------------------------------------------------------------------------
* The SB side has four units against three on the SA side, so the branch
* currents balance at SB - SA = -n*kT/q*ln(4/3).
xct   ct  vn  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 0.25 uA tail
xca1  ca  SA  ct  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ unit, 50 um2
xca2  ca  SA  ct  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xca3  ca  SA  ct  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb1  cb  SB  ct  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb2  cb  SB  ct  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb3  cb  SB  ct  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcb4  cb  SB  ct  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcla  ca  ca  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ long load, small offset share
xclb  cb  ca  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs   x   cb  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ copy of the loads
xcsl  x   vn  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ about 0.125 uA, one load branch
xcaoff ca EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcboff cb EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcxoff x  enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Kick, about 8 uA into VO while vh is low
* ------------------------------------------------------------------------------
xkp   kd  vp  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sixteen mirror units, twice the member string's 3.6 uA
xks   VO  kg  kd  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ switch

* kg = NAND(EN, vhb)
xkgp1 kg  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkgp2 kg  vhb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkgn1 kg  EN  kgm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkgn2 kgm vhb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* CORE_OK latch, reset while disabled or while the bias is starting
* ------------------------------------------------------------------------------
* xb = NOT x
xxbp  xb  x   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxbn  xb  x   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set = NOR(vhb, xb, vsb)
xstp1 stm1 vhb VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstp2 stm2 xb  stm1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstp3 set  vsb stm2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstn1 set  vhb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn2 set  xb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn3 set  vsb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* q = NOR(enb, su, vsb, qb)
xqp1  qm1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2  qm2 su  qm1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp4  qm3 vsb qm2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp3  q   qb  qm3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1  q   enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2  q   su  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn3  q   qb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn4  q   vsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* qb = NOR(set, q)
xqbp1 qbm set VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbp2 qb  q   qbm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbn1 qb  set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbn2 qb  q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate capacitors hold q low and qb high while VDD ramps
xcq   VSS q   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ about 40 fF
xcqb  VDD qb  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ about 40 fF

* ------------------------------------------------------------------------------
* Buffer enable, VDD and VO up
* ------------------------------------------------------------------------------
* BUFEN takes the two detector levels behind CORE_OK but not its latch,
* because a latched enable on the buffer gave the operating point a second
* branch. It rises about 10 us after both detectors, once VO has settled
* after the core loop starts to regulate, and falls at once.
xbep1 bem    vhb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbep2 ben    vsb bem VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xben1 ben    vhb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xben2 ben    vsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbenb benb   ben VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbenc benb   ben VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbrd  ben    bend VSS sky130_fd_pr__res_high_po w=0.35 l=1400                                   $ about 1.4 MOhm
xbcd  bend   VSS sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71                                     $ 10 pF, 10 us to the inverter
xbdis bend   benb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall
xbd1p bendb  bend VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbd1n bendb  bend VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbd2p BUFEN  bendb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbd2n BUFEN  bendb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Reference delay, 38 to 53 us after BUFEN
* ------------------------------------------------------------------------------
* The comparator thresholds are fractions of VREF, which comes within 0.1% of
* its final value only 23 to 29 us after BUFEN, so CORE_OK waits for this
* delay before it releases the controller. At ff_hot the passives are fast
* but VREF is not, so the delay is sized for 1.6 times VREF's settling there.
* BUFEN falling clears it at once.
xrr1  BUFEN  rr1  VSS sky130_fd_pr__res_high_po w=0.35 l=1400                                  $ six in series, about 8.4 MOhm
xrr2  rr1    rr2  VSS sky130_fd_pr__res_high_po w=0.35 l=1400
xrr3  rr2    rr3  VSS sky130_fd_pr__res_high_po w=0.35 l=1400
xrr4  rr3    rr4  VSS sky130_fd_pr__res_high_po w=0.35 l=1400
xrr5  rr4    rr5  VSS sky130_fd_pr__res_high_po w=0.35 l=1400
xrr6  rr5    rdy  VSS sky130_fd_pr__res_high_po w=0.35 l=1400
xrcd  rdy    VSS sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71                                     $ 10 pF
xrdis rdy    bendb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast clear
xrdp  rdyb   rdy  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdn  rdyb   rdy  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* CORE_OK output
* ------------------------------------------------------------------------------
* CORE_OK = NOR(qn, vsb, rdyb)
* The vsb pull-down is low threshold and wide, so CORE_OK stays low while VDD
* is still below the thresholds of the logic.
xo1p  qn  q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo1n  qn  q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2p  om  vsb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo4p  om2 rdyb om VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo3p  CORE_OK qn om2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2n  CORE_OK qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo3n  CORE_OK vsb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4n  CORE_OK rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bgr_startup
