=================
Design failures
=================

Each failure met while the blocks were designed is kept here with its cause
and its fix.

1 Native device wider than its model bins
=========================================

The first core netlist drew the 17-unit native base as one device of 850 um.
ngspice stopped with "could not find a valid modelname", because the kit bins
nfet_03v3_nvt only up to 101 um of width and ngspice bins on the total width,
not the width of one finger. The base and every segment are now built from
instances of 100 um (two units) and 50 um, and M2 from fingers of 800 um,
inside the nfet_01v8 limit of 1010 um.

2 Zero-slope level needs a very wide M2
=======================================

With a 17-unit native base at 100 nA, the bias term only reaches the size
that cancels the thresholds' slope once M2 runs about twice the native's
current density, so M2 came out near W/L 1600. A copy of M2 as the current
sink M3 would have doubled the gate area on node a. M3 now copies the beta
multiplier's NMOS diode (10/10 um), and node a carries M2 and the natives only.

3 Output rises with the code
============================

The first dac bench took each step as the output at code k minus code k+1 and
reported negative steps. A wider native follower sits closer to its gate, so
the output rises with the code. The steps are now taken upward, and the
comparator's inputs in maavr_top are swapped, so cmp_out high means the
output is below the target and the trial bit is kept.

4 ngspice control-language traps in the dac bench
=================================================

Three bench errors came from the control language rather than the circuit:
``%`` is not an operator (the bit is taken as ``bit - 2 * floor(bit / 2)``),
a vector made by ``let`` after ``op`` belongs to the op plot and is lost with
``destroy`` (working vectors are now made before the first analysis), and
``let`` has no conditional expression (the cover margin uses ``vecmin`` of a
two-element vector).
