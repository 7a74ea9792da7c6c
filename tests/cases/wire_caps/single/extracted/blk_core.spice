* ============================================================================
* blk_core.spice : hand-written block extraction for the tests
* ============================================================================
.subckt blk_core vss vref code3 pgate
X0 vref a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 vref vss 10f
C1 vref code3 0.3f
C2 pgate vss 2f
.ends blk_core
