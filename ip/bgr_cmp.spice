* ------------------------------------------------------------------------------
* bgr_cmp.spice   temperature trip comparator with hysteresis
* ------------------------------------------------------------------------------
* Hysteresis is set by a small current steered between the two load branches,
* so it scales with n*kT/q of the weak-inversion input pair and not with the
* tail current accuracy.

.subckt bgr_cmp VDD VSS EN IB INP INN OUT

* enable
xmeninvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ logic size
xmeninvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ logic size

* bias input
xmibsw  IB  EN  nb  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ opens IB when disabled, small drop at 0.5 uA
xmibd   nb  nb  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ reference diode, moderate inversion at 0.5 uA
xmiboff nb  enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ holds every mirror off

* input stage
xmtail  tail nb   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1:1, 0.5 uA tail
xminp   d1   INP  tail VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 240 um2 for offset, weak inversion for low VGS at 0.55 V
xminn   d2   INN  tail VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ matched to xminp
xmld1   d1   d1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong inversion keeps load offset small
xmld2   d2   d1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to xmld1
xmoff1  d1   EN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loads off when disabled
xmoff2  d2   EN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loads off when disabled

* hysteresis current, steered to d1 when hot and to d2 when cold
xmhys   h    nb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 1/40 of the tail, 3.6 mV total
xmhyp   d1   OUT  h    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmhyn   d2   x    h    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* second stage
xmcs    x    d2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the loads, trips at balance
xmcsl   x    nb   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 0.25 uA, equal to one load branch
xmxoff  x    enb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ defined level when disabled

* output, NOR of x and enb
xmnorp1 no1  enb  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ logic size, two in series
xmnorp2 OUT  x    no1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ logic size, two in series
xmnorn1 OUT  x    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
xmnorn2 OUT  enb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size

.ends bgr_cmp
