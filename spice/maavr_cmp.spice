* ============================================================================
* maavr_cmp.spice : two-stage trim comparator with enable
* ============================================================================

.subckt maavr_cmp vdd vss pgate en inp inn out

* enable inverse
xenn    enb   en     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42    ps=1.42  $ small, drives two pull-downs
xenp    enb   en     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42    ps=1.42

* local bias
* Only xb0 sits on pgate. The tail and the second stage hang on the local
* nodes pb and pc instead, because on pgate their gate charge kicked the
* core's bias at each enable and each decision. That moved vref by 55 mV at
* enable and made 0.1 mV decisions chatter.
xb0     bd    pgate  vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=10   ad=1.16   as=1.16   pd=8.58    ps=8.58  $ one copy of the core diode, 95 nA
xbs     bd    en     nb    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58  $ NMOS switch, since bd sits near nb
xnb     nb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58  $ small gate area, so nb settles in about 1 us
xnbd    nb    enb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42    ps=1.42  $ holds the chain off
xsb0    pb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58  $ 8 sinks, 760 nA into pb
xsb1    pb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58
xsb2    pb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58
xsb3    pb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58
xsb4    pb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58
xsb5    pb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58
xsb6    pb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58
xsb7    pb    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58
xpb0    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58  $ tail geometry, 760 nA
xpb1    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xpb2    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xpb3    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xpb4    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xpb5    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xpb6    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xpb7    pb    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xpbu    pb    en     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42    ps=1.42  $ turns the tail off while disabled
xsc0    pc    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58  $ 190 nA into pc
xsc1    pc    nb     vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58
xpc     pc    pc     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58    ps=4.58  $ lvt keeps pc clear of the sinks at ss
xpcu    pc    en     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42    ps=1.42  $ turns the second stage off while disabled

* tail
* The tail is 2 um long, not 10 um like the core's diode. At 10 um its
* 1600 um2 of gate on pb took about 10 us to pull down at enable.
xtail0  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58  $ 4 times the pb diode, about 3 uA
xtail1  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail2  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail3  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail4  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail5  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail6  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail7  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail8  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail9  cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail10 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail11 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail12 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail13 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail14 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail15 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail16 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail17 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail18 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail19 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail20 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail21 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail22 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail23 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail24 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail25 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail26 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail27 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail28 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail29 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail30 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
xtail31 cs    pb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58

* input pair, well on the common source
xinp    mir   inp    cs    cs   sky130_fd_pr__pfet_01v8_lvt w=40    l=4.5  ad=11.6   as=11.6   pd=80.58   ps=80.58 $ 180 um2 each, 1.15 mV offset sigma for the pair
xinn    out1  inn    cs    cs   sky130_fd_pr__pfet_01v8_lvt w=40    l=4.5  ad=11.6   as=11.6   pd=80.58   ps=80.58

* dummies
* The drawn pair and load rows end in a dummy finger each, with both
* diffusions on mir and the gate held off. LVS keeps such a device, so the
* schematic lists them.
xdp0    mir   cs     mir   cs   sky130_fd_pr__pfet_01v8_lvt w=20    l=4.5  ad=5.8    as=5.8    pd=40.58   ps=40.58 $ ends of the pair row
xdp1    mir   cs     mir   cs   sky130_fd_pr__pfet_01v8_lvt w=20    l=4.5  ad=5.8    as=5.8    pd=40.58   ps=40.58
xdl0    mir   vss    mir   vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=10   ad=1.45   as=1.45   pd=10.58   ps=10.58 $ ends of the load row
xdl1    mir   vss    mir   vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=10   ad=1.45   as=1.45   pd=10.58   ps=10.58

* NMOS mirror load
* Low-threshold load, so that out1 sits about 110 mV lower and the pair keeps
* its drain-source voltage at fs. With nfet_01v8 there the pair was left
* with 0.09 V, its gain fell to about 3 and the offset sigma over 30 samples
* read 2.8 mV.
xlda    mir   mir    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=10   ad=2.9    as=2.9    pd=20.58   ps=20.58 $ 100 um2, adds about 0.5 mV of offset sigma
xldb    out1  mir    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=10   ad=2.9    as=2.9    pd=20.58   ps=20.58
xo1d    out1  enb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42    ps=1.42  $ holds the second stage off

* second stage
xsrc0   out2  pc     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58    ps=4.58  $ two copies of pc, about 0.4 uA
xsrc1   out2  pc     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58    ps=4.58
xgain   out2  out1   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=10   ad=1.45   as=1.45   pd=10.58   ps=10.58 $ type, length and current density of the load, so out1 balances at the load VGS
xo2u    out2  en     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.12   as=0.12   pd=1.42    ps=1.42  $ holds out low while disabled

* output inverters
xi1n    o1    out2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.12   as=0.12   pd=1.42    ps=1.42  $ long, limits crowbar current near the trip
xi1p    o1    out2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=1    ad=0.24   as=0.24   pd=2.26    ps=2.26
xi2n    o2    o1     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.12   as=0.12   pd=1.42    ps=1.42
xi2p    o2    o1     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26    ps=2.26
xi3n    out   o2     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.24   as=0.24   pd=2.26    ps=2.26  $ drives a standard-cell input and its wire
xi3p    out   o2     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.49   as=0.49   pd=3.94    ps=3.94
.ends maavr_cmp
