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

5 Start-up stack turned itself off too early
============================================

The first start-up device was a stack of eleven natives from pgate to ngate
with their gates on VSS. It stopped conducting once ngate reached about
0.12 V, long before the PMOS mirror carried current, so the bias stayed dead
at tt and ss_cold (0.06 nA and 0.001 nA of bias current at 2 ms). VREF still
read 0.449 V at tt on leakage alone, which is the failing case of DR8. The
stack was replaced by one nfet_01v8 of 2/10 um from VDD to ngate with its
gate on pgate. It conducts while pgate sits near VDD and is in subthreshold
once the bias runs (0.15 nA at ff_hot).

6 Comparator disturbed the core's bias
======================================

With the 3 uA tail and the second stage mirrored directly from pgate, every
enable and every decision pushed charge into pgate. VREF moved by 55 mV at
enable and a 0.1 mV decision chattered. One PMOS copy of the core's diode
now feeds a local NMOS and PMOS bias chain, and the tail hangs on that local
node. A 10 um tail on the local node took 10 us to turn on, so the tail is
2 um long. A single 128 um tail device fell in another model bin and gave
30% less current, so the tail is 32 devices of 4 um.

7 Trial codes decided before VREF settled
=========================================

The first full run missed trim_search in 6 of 60 samples (5 at ss_cold),
each ending one or two codes above the reference. Two effects left VREF
short of its final value at the sampling edge. Enabling the comparator
raises the common source of its input pair by about 0.5 V, which kicks VREF
by 33 mV to 48 mV, and a segment gate switched onto node a pulls node a down
by about 12 mV, which node a, driven only by the 95 nA diode M2, needs about
20 us to recover within 0.1 mV at ss, 0 C. The search now holds every trial
code for one clock and decides it on the next, so the search takes twelve
clocks after the start edge instead of six. Afterwards all 60 samples landed
on their reference code.

8 Trim logic build
==================

``ngspice vlnggen`` names its library after the first source that ends in
.v and exits 0 when Verilator fails, so the wrapper is passed through a .v
link and make checks that the library exists. With RST_N low from the first
evaluation, the Verilator model never ran its reset until the build used
``--x-initial-edge``. If d_cosim cannot load its library, ngspice prints a
message and goes on, so the benches judge the code that the logic produced.

9 Notes inside printed values
=============================

One system run out of 60 failed because an ngspice note on stderr ("Starting
dynamic gmin stepping") landed in the middle of a printed value in the merged
log. The bench now keeps stdout and stderr apart and reads values from
stdout only.
