* ============================================================================
* maavr_buf.spice : low-power output buffer for VREF_BUF
* ============================================================================

.subckt maavr_buf vdd vss pgate en inp fb out

* Topology
* An lvt PMOS pair over an NMOS mirror, an NMOS common-source second stage
* with a PMOS current-source load, and a native follower from VDD into out.
* The follower's current rises with the load, so 1 uA of drive costs no
* quiescent current. The output sink is a scaled copy of the second stage,
* driven from n1, so it sinks more while out sits above inp. Cc with Rz
* around the second stage sets the dominant pole. Rz is res_high_po like the
* beta multiplier's resistor, and gm2 follows the bias current, so Rz*gm2
* holds near 2.2 over the corners and the zero stays in the left half plane.
*
* Currents at tt on the extracted core: xb0 12 nA, pb 5 nA, tail 16 nA,
* second stage 28 nA, follower and sink 42 nA, 104 nA in all. The loop's
* speed is set by the follower's pole at 50 pF and no load, gm = I/(n*UT)
* of about 1.2 uS, near 4 kHz. The unity-gain frequency gm1/Cc is held at
* about that pole, 3.6 kHz, so the loop settles with a time constant near
* 45 us. The second stage runs above the tail current, so n2 keeps rising
* while n1 is pulled down at a load step, and its slew is I_tail/Cc.
*
* Headroom by hand, before the first simulation
* ss_cold, 1.4 V, 1 uA of load: inp 0.45 V; pair VSG about 0.50 V with the
* body effect of the wells on VDD, so cs near 0.95 V and the tail has 0.45 V
* (needs 0.10 V); n1 near 0.40 V, so the pair keeps 0.55 V of VSD; follower VGS about 0.20 V at 1 uA with the body
* effect, so n2 near 0.65 V, the stage-2 load keeps 0.75 V and the CS
* device 0.65 V; the drain switch drops under 10 mV, leaving the follower
* 0.94 V of VDS.
* ff_hot, 1.8 V, no load: the follower must carry only the sink's current,
* with VGS near -0.05 V, so n2 sits near 0.40 V, which the CS device reaches
* with 1.4 V to spare. The loop can turn the follower fully off by pulling
* n2 to VSS.

* enable inverse
xenn   enb  en    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives only switch gates
xenp   enb  en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* local bias
* Only xb0 sits on pgate, since gate charge on pgate kicks VREF at each
* enable edge.
xb0    bd   pgate vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 12 nA; narrower draws more, by the kit's narrow-width effect
xbs    bd   en    nb   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, bd sits near nb
xnb    nb   nb    vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbd   nb   enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the chain off
xnp    pb   nb    vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xnb, 5 nA into pb
xpb    pb   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, so 5 nA charges pb quickly at enable
xpbu   pb   en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns tail and load off

* tail
xtail0 cs   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 nA; narrow devices carry nearly alike, so no unit ratio holds
xtail1 cs   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 cs   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* The wells sit on VDD, not on the common source. The gates' charge against
* the well then goes to a quiet node, and a step of cs at a load step or an
* enable edge no longer kicks VREF through 800 um2 of gate (4.9 mV at a load
* step and 22 mV at BUF_EN falling with the wells on cs). The body effect
* lifts cs by about 0.1 V, which still leaves the tail 0.44 V at ss_cold.
xina0  mir  fb    cs   vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=10  ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 400 um2 a side, 0.77 mV offset sigma
xina1  mir  fb    cs   vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=10  ad=5.8  as=5.8  pd=40.58 ps=40.58
xinb0  n1   inp   cs   vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=10  ad=5.8  as=5.8  pd=40.58 ps=40.58
xinb1  n1   inp   cs   vdd  sky130_fd_pr__pfet_01v8_lvt w=20   l=10  ad=5.8  as=5.8  pd=40.58 ps=40.58

* NMOS mirror load
xlda   mir  mir   vss  vss  sky130_fd_pr__nfet_01v8     w=20   l=10  ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 200 um2, 0.34 mV of offset sigma
xldb   n1   mir   vss  vss  sky130_fd_pr__nfet_01v8     w=20   l=10  ad=5.8  as=5.8  pd=40.58 ps=40.58
xn1d   n1   enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the second stage off

* dummies
* The drawn pair and load each end in a dummy on both sides, with its gate
* off and both diffusions on one net, so none carries current. LVS keeps a
* device whose source and drain are one net, so they are listed here. The
* pair's dummies sit on cs, which both sides share, because on mir they
* coupled one side alone to VDD.
xdin0  cs   vdd   cs   vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=10  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ pair ends, beside the fb fingers
xdin1  cs   vdd   cs   vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=10  ad=2.9  as=2.9  pd=20.58 ps=20.58
xdld0  mir  vss   mir  vss  sky130_fd_pr__nfet_01v8     w=10   l=10  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ load, drawn in fingers of 10 um
xdld1  mir  vss   mir  vss  sky130_fd_pr__nfet_01v8     w=10   l=10  ad=2.9  as=2.9  pd=20.58 ps=20.58

* second stage
xld20  n2   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 28 nA, above the tail so n2 never follows n1 down
xld21  n2   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xld22  n2   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xld23  n2   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xld24  n2   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs    n2   n1    vss  vss  sky130_fd_pr__nfet_01v8     w=12   l=2   ad=3.48 as=3.48 pd=24.58 ps=24.58 $ short, so n1 stays small
xn2d   n2   enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower off while disabled

* compensation
xrz0   n2   rz1   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz1   rz1  rz2   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz2   rz2  rz3   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz3   rz3  rz4   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz4   rz4  rz5   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz5   rz5  rz6   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz6   rz6  rz7   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz7   rz7  rz8   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz8   rz8  rz9   vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz9   rz9  rz10  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz10  rz10 rz11  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz11  rz11 rz12  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz12  rz12 rz13  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz13  rz13 rz14  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz14  rz14 rz15  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz15  rz15 rz16  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz16  rz16 rz17  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz17  rz17 rz18  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz18  rz18 rz19  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz19  rz19 rz20  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz20  rz20 rz21  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz21  rz21 rz22  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz22  rz22 rz23  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz23  rz23 rz24  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz24  rz24 rz25  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz25  rz25 rz26  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz26  rz26 rz27  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz27  rz27 rz28  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz28  rz28 rz29  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz29  rz29 rz30  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz30  rz30 rz31  vss  sky130_fd_pr__res_high_po w=0.35 l=90
xrz31  rz31 nc    vss  sky130_fd_pr__res_high_po w=0.35 l=90
xcc    nc   n1    sky130_fd_pr__cap_mim_m3_1 w=53 l=53 $ 5.6 pF

* output
xfd    fd   enb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain switch, a native leaks at VGS = 0
* The follower is two natives in series, because the native stops at
* 0.908 um and one device let the supply through its drain at -43 dB at
* ss_cold, 1 kHz. The pair behaves as one device of twice the length.
xf0    fm   n2    out  vss  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.9 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ weak inversion up to 1 uA
xf1    fd   n2    fm   vss  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.9 ad=5.8  as=5.8  pd=40.58 ps=40.58
xsk0   out  n1    vss  vss  sky130_fd_pr__nfet_01v8     w=18   l=2   ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 1.5 times xcs, 42 nA, for the 50 pF recovery
xod    out  enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ out at VSS while disabled
.ends maavr_buf
