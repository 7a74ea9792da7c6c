* ============================================================================
* maavr_core.spice : mirrors, threshold-difference pair and native trim
* ============================================================================

.subckt maavr_core vdd vss pgate ngate code0 code1 code2 code3 code4 code5 code6 vref

* PMOS mirror bank
xpa   pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beta-multiplier diode, long for output resistance
xpb   ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beta-multiplier output into the NMOS diode
xpc   a     pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds I to M2
xpd   vcas  pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter current for the cascode bias

* M2, nfet_01v8 diode setting node a, with the range share
* Its length and width set the zero-slope output level. In the level sweep at
* tt and code 20, L = 1 um gave zero slope at 0.437 V, 1.5 um at 0.449 V and
* 2 um at 0.451 V, so 1.5 um was taken with the smaller gate area. 48 fingers
* of 50 um, 2400 um in all, as before the range bit. Range 1 turns 30 of them
* off (their gate to vss, their drain still on node a), so the 18 left carry
* the whole current: VGS2 rises by n2*UT*ln(48/18), about 1.17 x 25.7 mV x
* 0.98 = +29.5 mV at tt, and the whole 64-code curve moves up with its steps
* unchanged. Each half of the drawn M2 holds 9 on and 15 switched fingers.
xm2a  a a  vss vss sky130_fd_pr__nfet_01v8 w=450 l=1.5 ad=130.5 as=130.5 pd=901.16 ps=901.16 $ left half, always on: 9 fingers
xm2b  a a  vss vss sky130_fd_pr__nfet_01v8 w=450 l=1.5 ad=130.5 as=130.5 pd=901.16 ps=901.16 $ right half, always on: 9 fingers
xm2ra a gr vss vss sky130_fd_pr__nfet_01v8 w=750 l=1.5 ad=217.5 as=217.5 pd=1501.16 ps=1501.16 $ left half, range share: 15 fingers, off in range 1
xm2rb a gr vss vss sky130_fd_pr__nfet_01v8 w=750 l=1.5 ad=217.5 as=217.5 pd=1501.16 ps=1501.16 $ right half, range share, switched alike

* M3, current sink under the follower
* It copies the beta multiplier's NMOS diode rather than M2, so node a carries
* no second wide gate and its capacitance stays near half.
xm3   vref ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ equal to the bias diode, VDS near its VGS

* native cascode on the segment drains
xmc   vdd vcas d1 vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ one unit wide, drain of M1 held off the supply

* cascode bias stack
xmb1  vcas vcas ncb vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native diode matches the cascode's VGS shift
xmb2  ncb  ncb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long, puts d1 about 0.2 V above vref

* native follower M1, unit array
* Segment gates switch between node a and vss, so no segment current flows
* through a switch and the switches add no drop. Lines typed out by
* scripts/core_units.py. Units of 26 um, not the 50 um of the 6-bit design:
* the range share can only raise the curve, so range 0 sits below the old
* curve by UT*ln(26/50) = -16.8 mV at tt with every step kept, which centres
* the union of the two ranges on the target. The cascode and the dummies share
* the unit width of their row.
* base
xm1base0  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58  $ 17 units, LSB is 6% of the base
xm1base1  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1base2  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1base3  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1base4  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1base5  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1base6  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1base7  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1base8  d1 a  vref vss sky130_fd_pr__nfet_03v3_nvt w=26  l=0.9 ad=7.54  as=7.54  pd=52.58  ps=52.58 
* s0
xm1s00    d1 g0 vref vss sky130_fd_pr__nfet_03v3_nvt w=26  l=0.9 ad=7.54  as=7.54  pd=52.58  ps=52.58   $ fine, 1 unit
* s1
xm1s10    d1 g1 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58  $ fine, 2 units
* s2
xm1s20    d1 g2 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58  $ fine, 4 units
xm1s21    d1 g2 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
* s3
xm1s30    d1 g3 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58  $ coarse, 8 units
xm1s31    d1 g3 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s32    d1 g3 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s33    d1 g3 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
* s4
xm1s40    d1 g4 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58  $ coarse, 16 units
xm1s41    d1 g4 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s42    d1 g4 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s43    d1 g4 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s44    d1 g4 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s45    d1 g4 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s46    d1 g4 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s47    d1 g4 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
* s5
xm1s50    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58  $ coarse, 33 units keeps the 31-to-32 carry positive
xm1s51    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s52    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s53    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s54    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s55    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s56    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s57    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s58    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s59    d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s510   d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s511   d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s512   d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s513   d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s514   d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s515   d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=52  l=0.9 ad=15.08 as=15.08 pd=104.58 ps=104.58
xm1s516   d1 g5 vref vss sky130_fd_pr__nfet_03v3_nvt w=26  l=0.9 ad=7.54  as=7.54  pd=52.58  ps=52.58 

* dummies
* Each group of fingers in the drawn core ends in a dummy whose gate is on
* vss and whose two diffusions sit on the group's own net, so none carries
* current. LVS keeps such a device, so the schematic lists them.
xdn0  vdd  vss vdd  vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ cascode group, drain end
xdn1  vref vss vref vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ centre group, source end
xdn12 vref vss vref vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ group of three at the far end, mirroring the cascode group
xdn13 vref vss vref vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn14 vref vss vref vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn2  d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ ends of the unit groups that close on d1
xdn3  d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn4  d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn5  d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn6  d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn7  d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn8  d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn9  d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn10 d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdn11 d1   vss d1   vss sky130_fd_pr__nfet_03v3_nvt w=26 l=0.9 ad=7.54 as=7.54 pd=52.58 ps=52.58
xdm0  vss  vss vss  vss sky130_fd_pr__nfet_01v8     w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ ends of the four M2 groups
xdm1  vss  vss vss  vss sky130_fd_pr__nfet_01v8     w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdm2  vss  vss vss  vss sky130_fd_pr__nfet_01v8     w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdm3  vss  vss vss  vss sky130_fd_pr__nfet_01v8     w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdm4  vss  vss vss  vss sky130_fd_pr__nfet_01v8     w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdm5  vss  vss vss  vss sky130_fd_pr__nfet_01v8     w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdm6  vss  vss vss  vss sky130_fd_pr__nfet_01v8     w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdm7  vss  vss vss  vss sky130_fd_pr__nfet_01v8     w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdp0  vdd  vdd vdd  vdd sky130_fd_pr__pfet_01v8     w=1  l=10  ad=0.29 as=0.29 pd=2.58   ps=2.58   $ ends and centre of the mirror bank
xdp1  vdd  vdd vdd  vdd sky130_fd_pr__pfet_01v8     w=1  l=10  ad=0.29 as=0.29 pd=2.58   ps=2.58
xdp2  vdd  vdd vdd  vdd sky130_fd_pr__pfet_01v8     w=1  l=10  ad=0.29 as=0.29 pd=2.58   ps=2.58
xdp3  vdd  vdd vdd  vdd sky130_fd_pr__pfet_01v8     w=1  l=10  ad=0.29 as=0.29 pd=2.58   ps=2.58
xdp4  vdd  vdd vdd  vdd sky130_fd_pr__pfet_01v8     w=1  l=10  ad=0.29 as=0.29 pd=2.58   ps=2.58

* segment switches and drivers
xi0n  codeb0 code0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ driver, long for low leakage
xi0p  codeb0 code0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt0n  g0     code0  a   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, NMOS half passes node a
xt0p  g0     codeb0 a   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo0   g0     codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds an off segment gate at vss
xi1n  codeb1 code1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p  codeb1 code1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1n  g1     code1  a   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p  g1     codeb1 a   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1   g1     codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n  codeb2 code2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p  codeb2 code2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2n  g2     code2  a   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p  g2     codeb2 a   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2   g2     codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3n  codeb3 code3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p  codeb3 code3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3n  g3     code3  a   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3p  g3     codeb3 a   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo3   g3     codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4n  codeb4 code4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p  codeb4 code4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4n  g4     code4  a   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4p  g4     codeb4 a   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4   g4     codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5n  codeb5 code5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5p  codeb5 code5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt5n  g5     code5  a   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5p  g5     codeb5 a   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo5   g5     codeb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* range switch
* The same cells as a segment's, with the gates of the transmission gate and
* the pull-down swapped: code6 high (range 1) holds the share's gate at vss,
* code6 low joins it to node a. It carries only the gate charge of the share.
xi6n  codeb6 code6  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ driver, long for low leakage
xi6p  codeb6 code6  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt6n  gr     codeb6 a   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, on in range 0
xt6p  gr     code6  a   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo6   gr     code6  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the share's gate at vss in range 1
.ends maavr_core
