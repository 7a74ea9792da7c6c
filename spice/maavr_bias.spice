* ============================================================================
* maavr_bias.spice : beta-multiplier NMOS half with start-up
* ============================================================================

.subckt maavr_bias vdd vss pgate ngate

* beta-multiplier NMOS pair
xn1  ngate ngate vss   vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9  as=2.9  pd=20.6  ps=20.6  $ unit device, W/L 1 keeps it in weak inversion
xn2  pgate ngate nsrc  vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ K = 8 for n*UT*ln K near 70 mV across Rs

* degeneration, res_high_po in eight series legs
xr1  nsrc  nr1   vss sky130_fd_pr__res_high_po w=0.35 l=90 $ eight legs of 90 um set I near 90 nA
xr2  nr1   nr2   vss sky130_fd_pr__res_high_po w=0.35 l=90
xr3  nr2   nr3   vss sky130_fd_pr__res_high_po w=0.35 l=90
xr4  nr3   nr4   vss sky130_fd_pr__res_high_po w=0.35 l=90
xr5  nr4   nr5   vss sky130_fd_pr__res_high_po w=0.35 l=90
xr6  nr5   nr6   vss sky130_fd_pr__res_high_po w=0.35 l=90
xr7  nr6   nr7   vss sky130_fd_pr__res_high_po w=0.35 l=90
xr8  nr7   vss   vss sky130_fd_pr__res_high_po w=0.35 l=90

* start-up
* At zero current pgate sits near vdd and ngate at vss, so xs lifts ngate and
* xn2 pulls pgate down. Once running, pgate sits about 0.4 V above ngate at
* ff, 70 C, 1.8 V and below it at ss, 0 C, 1.4 V, which leaves xs in
* subthreshold. 2 um drew 2.2 nA at ff with high resistors on the extracted
* core. The kit's least width, 0.42 um, started the drawn bias so late at
* ff_hot that VREF still stood 4.4 mV above its final value when a 10 us
* supply ramp ended, so the width is half as much again.
xs   vdd   pgate ngate  vss sky130_fd_pr__nfet_01v8 w=0.63 l=10 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ standard threshold, narrow for low leakage once running
.ends maavr_bias
