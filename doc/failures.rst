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

10 Dummy fingers kept by LVS
============================

The first drawn native unit ended its row in two dummies with their gates
on VSS and both diffusions on one net. LVS reported three devices in the
layout against one in the schematic, because the dummies are not dropped
as shorted devices while their gates sit on another net. The schematic of
maavr_core now lists every dummy of the drawn core (12 native, 8 nfet_01v8
and 5 pfet_01v8 fingers), each with the nets that it has in the layout.

11 Rows too tall for the substrate taps
=======================================

The first full core placed the 50 um fingers of the native array and of M2
in single rows inside one p+ guard ring. Magic's rule LU.2 flagged 125
places where n+ diffusion lay more than 15 um from a p+ tap, since the
middle of a 50 um finger is 25 um from the ring. The native units now stand
in five groups of 16, 16, 17, 16 and 16, M2 in four groups of 12 fingers,
and a contacted p+ tap column runs between neighbouring groups. Each group
ends in its own dummies, so every active finger still has a neighbour on
both sides.

12 Implant and contact spacing of the small devices
===================================================

The segment switches and the mirror bank were first drawn as separate
islands, each with its own NSDM or PSDM, 0.4 um apart. KLayout flagged 34
implant gaps under the 0.38 um spacing, and Magic flagged 807 gate contacts
of the PMOS devices that sat 0.19 um from the p+ diffusion, where 0.235 um
is needed. One implant now covers each group of islands, and the gate
contacts of every pfet_01v8 sit 0.235 um from its diffusion.

13 Tap stub beside a switch stub
================================

A tap column inside the right M2 half was first tied by met1 to the vss
line of the gate channel. Its stub ran 0.1 um from the vss stub of a
segment switch above it, which broke the met1 spacing although both carry
VSS. The tap columns inside the M2 halves now reach VSS through the M2
source bus, and only the columns beside the native groups use the channel.

14 Output level moved on extraction
===================================

On the extracted core the output at code 20 and tt came to 0.4467 V,
2.0 mV below the schematic's 0.4488 V, because the drawn M2 and native
fingers are 50 um wide where the schematic has 800 um and 100 um devices,
which fall in other model bins. With the target still at 0.449 V the cover
at ss_cold fell from 5.6 mV to 3.0 mV over 20 samples and the search at tt
ended on code 23 with 25.2 ppm/C. The target was taken again by its own
rule, the tt output at code 20 on the extracted core, and is now 0.447 V.
With the new target the search at tt ends on code 20 with 17.7 ppm/C
(``signoff sim`` of the mission bench), and the worst cover over 20 samples
is 5.06 mV at ss_cold (clean-clone CI run, extracted core).

15 Start-up device leakage on the extracted core
================================================

On the extracted core the start-up device xs drew 0.90 nA at ff_hot once
the bias ran, against 0.15 nA on the schematic and the 1 nA of the row
startup_device. The drawn mirror bank is built from 1 um fingers, which sit
at another threshold than the schematic's 4 um devices and lift pgate
against ngate. At the crossing of ff devices with high resistors (1.8 V,
70 C) it drew 2.16 nA and missed the row (``make crossings``). xs was
narrowed from 2 um to 0.42 um at the same 10 um length. It now draws
0.25 nA at ff_hot and 0.61 nA at that crossing, while the start-up at
ss_cold settles in 78 us instead of 71 us (``signoff sim`` of the startup
bench, extracted core). The crossing stays in benches/crossings.toml.

16 Trim start held high restarted the search
============================================

The logic bench around the model holds TRIM_START high through a search.
maavr_trim started a search on any clock edge with start high and no search
running, so a held start began a new search on the edge after TRIM_DONE:
the comparator came on again, TRIM_DONE lasted one clock and CODE moved
back to 32. The bench counted 62 failures. A search now starts only on a
rising edge of start seen by CLK, through a flop start_seen that resets
high, so a start pin held or stuck high at power-up never enables the
comparator in mission mode. The testbenches clock once with start low after
reset, as the tester does during its wait. The bench then had 0 failures in
2052 checks (``signoff sim`` of the logic bench).

17 Noise deck traps
===================

Four traps of ngspice met while writing the .noise deck. ``.options noklu``
is ignored silently and leaves KLU in place, so the deck sets
``.options klu=0``, and the last option line wins over any in the header.
A noise input source without an AC value gives an empty-netlist error, so
the supply carries ``ac 1``. A sweep of one point makes no integrated-noise
plot, and ``setplot previous`` then lands on an older plot, so the spot
figure comes from the first point of a decade sweep from 1 kHz. A vector
made by ``let`` is lost when the next analysis starts, so every decision
on it is taken before then.

18 Flow figures from one session of two corners
===============================================

The first report of the flow loaded the slow, fast and typical Liberty into
one OpenSTA session. The flip-flops' leakage then mixed the corners and
read 61.9 nW at tt, against 0.58 nW with the typical Liberty alone, and the
fast setup slack moved by about 24 ps. flow/report.tcl now runs one openroad
session for each corner. The stock flow also rebuilds by file dates and
missed a changed flow/config.mk, so flow/run.sh clears the design's
results before every run.

19 Model figures read as lacking a unit prefix
==============================================

The model meets the transistors to 0.02 mV over its sweeps, and signoff
took sweep_error_mv at 1/40 of its 2 mV limit for a figure printed in the
wrong unit, so the row model_sweep read as not measured. The model bench
lists error_mv and sweep_error_mv under ``as_printed``, and the startup bench
lists overshoot_mv, which is zero for a monotone settling.

20 Buffer's second stage dragged down at a load step
====================================================

In the first cut of maavr_buf the stage-2 load had three units of the
bias and the tail four. At a step of 1 uA the output fell, the pair pulled
n1 down with the whole tail, and Cc dragged n2 down with it, because the
stage-2 load could not supply the tail's current. n2 fell to 19 mV and
VREF_BUF to 64 mV at ss_cold, 50 pF, and the output climbed back at the
stage-2 current over Cc, overshot, and still sat 71 mV above its final
value 490 us after the step. The second stage now runs above the tail (28 nA against 16 nA at
tt), so n2 keeps rising while n1 falls and slews at the tail current over
Cc (``signoff sim`` of a scratch load-step deck, extracted core).

21 Narrow PMOS draws more, not less
===================================

xb0 was narrowed from 1 um to 0.5 um at 20 um length to halve the buffer's
bias, and the buffer drew 455 nA instead of about 110 nA. The kit's narrow
devices sit at a lower threshold, so the 0.5 um device carried 25 nA
against 12 nA at 1 um. For the same reason the 2 um tail and load devices
each carry about what the 1 um diode xpb carries, not twice. The netlist
gives the currents that the runs showed, and no unit ratio.

22 Slow enable from the gate area on pb
=======================================

With the tail and the stage-2 load at 10 um length, pb carried about
340 um2 of gate and only the 4 nA of xnp pulled it down after BUF_EN rose.
VREF_BUF stayed near 150 mV, where the native follower with its gate at VSS
stops conducting, for 140 us at ss_cold, and the enable took 465 us at
50 pF. The pb devices are now 2 um long, which brought the enable to 406 us, and
with the changes of notes 24 and 25 it takes 286 us at ss_cold
(``signoff sim`` of the buf_enable bench, extracted core).

23 Loop gain read by voltage injection alone
============================================

The first stability deck opened the loop with one series voltage source
and read -v(vref_buf)/v(fb). The fb gate's 0.37 pF against the load then
set a flat floor of the loop gain with zero phase above the output pole,
-15 dB at 2 pF and -42 dB at 50 pF, so the phase never reached -180 deg and
the printed gain margin was that capacitance ratio (14 dB instead of 45 dB
at tt, 2 pF). The deck now injects a voltage and then a current and
combines the two return ratios by Middlebrook's general formula.

24 Supply rejection through the follower's drain
================================================

With one native of 0.9 um as the follower, VREF_BUF took the supply at
-43 dB at ss_cold, 1 kHz, 3 dB inside the row buf_psrr. The ripple entered
through the follower's drain, because the loop gain at 1 kHz is only about
three. The native stops at 0.908 um, so the follower is now two natives in
series with one gate, and the figure is -52 dB (``signoff sim`` of the
buf_noise bench, extracted core).

25 Slow recovery at 50 pF after the load is released
====================================================

When a 1 uA load is released the follower's gate is still 100 mV too high,
VREF_BUF rises by about 60 mV, and only the output sink pulls it back. With
a sink of 40 nA the step back took 626 us at ss_cold, 50 pF, with an
undershoot of 15 mV. The sink was raised to 1.5 times the second stage
(42 nA at tt, against 28 nA), which also moves the output pole up, and the
step back took 367 us at ss_cold (363 us after note 26). The buffer then draws 104 nA at tt,
1.6 V, above the plan's budget of 100 nA, and power_buffered is 0.937 uW
against 1 uW (``signoff sim`` of the buf_step and power benches, extracted
core).

26 VREF kicked through the buffer's input wells
===============================================

With the input pair's wells on its common source, as in the comparator, the
800 um2 of lvt gate on VREF coupled to cs, which follows VREF_BUF. VREF
moved by 4.9 mV at a load step with 2 pF on VREF_BUF, by 10 mV when BUF_EN
rose and by 22 mV when it fell. The wells now sit on VDD, a quiet node, and
those figures are 0.39 mV, 0.43 mV and 0.90 mV at tt. The body effect lifts
cs by about 0.1 V, and the tail keeps 0.44 V at ss_cold, 1.4 V and 1 uA.
The load step back at 50 pF then rang to a second overshoot of 0.48 mV
and took 449 us at ss_cold. Rz was lengthened from 24 to 32 legs, which
moves its zero down and the phase margin at 50 pF from 63 deg to 66 deg,
and the step takes 363 us (``signoff sim`` of the buf_step, buf_enable and
buf_loop benches, extracted core).


27 Start-up of the drawn bias at ff_hot
=======================================

Once maavr_bias was drawn, its extraction held 13 fF between ngate and
pgate, about half of it from the drain contacts of xn2 beside their gates
and the rest from lines that cross the other net's bus. xn2 multiplies that
coupling by its gain, and the start at ff_hot came late: the bias current
peaked at the very end of the 10 us ramp, and VREF stood 4.4 mV above its
final value when the ramp ended (startup_overshoot, 1 mV). Moving the
coupling to VSS in a copy of the extracted netlist removed it. Redrawing the
buses and the contacts cut the coupling to 6.8 fF, but the figure then read
21.9 mV, so the margin lay in the timing of the start and not in the
coupling alone. The start-up device was widened from 0.42 um to 0.63 um,
which brings VREF's peak to 8.9 us, and VREF stands 6.5 mV under its final
value when the ramp ends; the figure reads zero at every corner. A width of
0.84 um gave 12.8 mV of margin but drew 0.97 nA at the crossing ff_high once
running, against 1 nA, and 0.63 um draws 0.31 nA at ff_hot and 0.76 nA at
ff_high (``signoff sim`` of the startup bench at the three corners and at
ss_low and ff_high, extracted blocks, and runs of hand-edited copies of that
netlist).

28 Dummies that LVS keeps
=========================

The comparator's and the buffer's input pairs and load mirrors end in a
dummy finger, whose diffusions both sit on mir and whose gate is held off.
Netgen keeps such a device, so LVS first counted one more nfet and one more
lvt pfet in each layout than in its schematic. Both schematics now list
the dummies, as maavr_core's does (``signoff run`` of signoff/maavr_cmp.toml
and signoff/maavr_buf.toml).

29 Local interconnect at the gate heads
=======================================

fet_row of the shared layout module draws the li over a gate head only as
wide as the gate, which leaves 0.055 um to 0.075 um of li beyond the last
contact of a 1 um or 2 um gate, under the 0.08 um of rule li.5, and a
0.15 um gate gets a contact wider than its poly. The first DRC of the
comparator showed 112 KLayout and 448 Magic li.5 errors, and the buffer the
same. Both scripts widen the head's li by 0.03 um on each side and grow the
poly and li around the contact of a 0.15 um gate. maavr_core's gates are
0.5 um and longer, and its DRC passes as it stands, so fet_row itself is
left as it is and the core's GDS is unchanged.

30 Coupling from full-width lines in the comparator
===================================================

The comparator's met2 lines first ran across the whole block, which put
16.9 fF between bd and o1 and 11 fF between bd and enb, and 18.8 fF on
pgate. Every line is now drawn only as far as its connections reach, and the
lines and met3 risers are ordered so that the bias nets and out1 sit away
from the logic nets. bd's coupling to the logic is gone, and pgate carries
4.6 fF (``signoff extract`` of maavr_cmp).

31 Latch-up spacing in the buffer
=================================

The 13 met2 lines under the buffer's input pair first put the lower part of
the pair's n-well more than 15 um from an n+ tap (LU.3), and the load row's
n+ diffusion as far from a p+ tap (LU.2). An n+ tap bar now runs across the
well between the lines and the pair, and a p+ tap bar under the load. Their
end contacts first came within 0.16 um of the ring's (licon.2) and now start
0.25 um inside the ring. The MIM capacitor needs unrelated met3 1.34 um from
its capm in Magic's rules, so the via stacks and trunks beside it stand
1.9 um away (``signoff run`` of signoff/maavr_buf.toml).

32 Ringing on pin currents in the bias bench
============================================

With the trapezoidal rule, the current into the bias block's pgate pin
alternated between 95.83 nA and 94.88 nA from one time point to the next,
and the start-up device's current read 0.16 nA instead of 0.0016 nA. The
bias bench integrates with Gear's method, and the figures settle (``signoff
sim`` of the bias bench at tt).

33 Noise of the extracted resistors
===================================

A first look at the extraction's res_high_po_0p35 was run on the plain
ngspice library of the kit, which gives that model 14 % more resistance
than res_high_po of w = 0.35 and no noise. The noise benches were then given
a noisy copy of the bias string that put its noise into nsrc in every run.
signoff simulates with the kit's combined models, in which the two models
give the same 90.5 kOhm and 38.7 nV/rtHz for a 90 um leg at tt, so that copy
counted the string twice. It now puts in its noise only in a run of its own,
which reads the resistors' part of the band (``signoff sim`` of the noise
and buf_noise benches at tt, before and after).

34 Supply rejection of the drawn buffer
=======================================

The drawn buffer's input pair first stood in the order D A B B A D in
fingers of 20 um. A's outer diffusion is its drain, so the end dummies
shared it and sat on mir, with their gates and wells on VDD. That coupled
one side of the first stage alone to the supply, and buf_psrr read
-45.0 dB at ss_cold against -50.5 dB on the schematic. Removing the two
dummies from a copy of the extracted netlist gave -49.1 dB, and moving every
wiring capacitor of the buffer from VDD to VSS only 1.2 dB. Each side is now
four fingers of 10 um in the order A A B B B B A A, with every drain between
two gates of its own side, so the dummies sit on cs, and buf_psrr reads
-50.3 dB (``signoff sim`` of the buf_noise bench at the three corners,
extracted blocks). The block grew from 165.5 um to 207.1 um in width.

35 Comparator read after the logic had acted
============================================

A system run at tt, sample 5, stopped with "cmp_out unknown at sampling
edges [5]": cmp_out read 0.56 V at the last decision. The bench read cmp_out
at the middle of the clock's rise, but the logic's input bridge passes its
threshold about 6 ns earlier, and the code lines that it switched kicked
VREF by 0.3 mV and then 0.6 mV, which turned the comparator within those
6 ns. The decision itself had been high since 752 us and was taken high by
the logic. The bench now reads cmp_out where the clock's rise starts,
50 ns before the middle of the edge, as the flops take it, and that sample's
six readings are 0, 1.6, 0, 1.6, 0 and 1.6 V (``make trim-yield``, system
bench at tt, sample 5, extracted blocks).

36 VREF kicked at BUF_EN edges through the drawn pair's lines
=============================================================

On the schematic buffer, BUF_EN falling moved VREF by 0.90 mV at most
(ff_hot). The first drawn buffer moved it by 1.92 mV, because the line of
the inp gates, which is VREF, ran under the pair beside the lines of fb and
cs, both of which swing at an enable edge: the extraction held 9.2 fF from
inp to fb and 12.7 fF to cs. The inp line now runs nearest the pair, beside
the quiet vdd line, which leaves 3.5 fF to fb and 4.1 fF to cs, and the kick
is 1.35 mV at ff_hot, 1.02 mV at tt and 0.80 mV at ss_cold. The rest comes
from the inp fingers' own contacts beside cs and from n1 (``signoff sim``
of buf_enable at the three corners, extracted blocks).

37 Node a's capacitance withheld after the units were narrowed
==============================================================

With the native units narrowed from 50 um to 26 um for the range bit, the
nodecap bench printed no capacitance at tt: node a's susceptance at 1 MHz
was only 9.7 times its conductance, and the bench withheld the figure below
a ratio of 10, so the rows node_a_budget and node_a_range had nothing to
judge. Node a carries less gate now against the same conductance of M2. The
bench now withholds the figure below a ratio of 5, which still keeps a
conductance from being read as a capacitance, and reads 11.2 pF at code 63
of range 0 on the schematic (``signoff sim`` of nodecap at tt).

38 Comparator offset at the fs corner
=====================================

With sf and fs added to the corners, the locked row comparator_offset read
a sigma of 2.82 mV at fs over 30 samples (limit 2 mV), and the mean offset
was 6.5 mV at a common mode of 0.42 V and 3.6 mV at the target. At fs the
nfet_01v8 load put out1 at 0.59 V while the input pair's common source sat
at 0.68 V, which left the pair 0.09 V and a first-stage gain of about 3, so
the second stage's mismatch reached the input. The load and the
second-stage device are now nfet_01v8_lvt, with the second-stage device
widened from 2.5 um to 5 um so that it runs at the load's current density.
out1 then sits about 110 mV lower, and the sigma reads 1.31 mV to 1.34 mV
with means of -0.84 mV to +0.13 mV at the five corners (``signoff sim`` of
the cmp bench, 30 samples at each corner, schematic blocks). Drawn and
extracted, it reads 1.42 mV at tt (clean-clone CI run) and 1.43 mV at fs
(``signoff sim`` of the cmp bench, 30 samples). CI judges the row at tt
only, because signoff runs a row with samples at the typical corner, so
the fs failure was found by a run outside CI, and the project row
comparator_offset_fs now holds the same limit at fs. A wider
nfet_01v8 load of 40 um gave 1.15 mV to 1.20 mV but would have made the
drawn block about four times as wide.

39 Search reference used the comparator's offset at the wrong level
==================================================================

The first system run at fs ended on range 1, code 29, where the reference
expected code 24, and trim_search read 4 codes. The reference took the
comparator's trip point at the centre code, whose output at fs is 0.4226 V,
and read an offset of 6.5 mV there, while at the target's level the same
comparator trips 3.6 mV off (failure note 38). The reference deck now
bisects the trip point at the code whose output is nearest the target, and
the same run reads code_error = 0 (``signoff sim`` of the system bench at
fs, extracted blocks).

40 Reset code taken from the schematic
======================================

The reset code was first set to range 0, code 50, nearest the target on
the schematic core at tt (0.44692 V). On the extracted core every output
at tt is about 2.2 mV lower, and code 50 gives 0.44475 V, so the reset code
is now range 0, code 57 (0.44707 V, ``signoff sim`` of the dac bench at
tt, extracted blocks). The benches that run at the reset code, the logic's
reset value and the model's centre code moved with it.

41 Range change decided after a code trial's hold
=================================================

Switching the M2 share's gate moves its charge onto node a. Read 40 us after
the change from range 1, code 0 to range 0, code 32, as a code trial is
decided, VREF was still 0.43 mV from its final value at ss_cold and 0.23 mV
at sf. The logic therefore decides the range trial and the first code trial
four edges after setting them (80 us at the tester's 20 us clock), and the
error there is at most 0.4 uV at every corner (``signoff sim`` of the
range_settle bench, extracted blocks).

42 Macro's VDD drop found only the ring's label
===============================================

The first run of layout/maavr_top.py stopped with "no via to met4 fits on
maavr_core.vdd within 12 um of x = 80". The core's only vdd label sat on a
5.3 um piece of met1 at the corner of its n+ ring, where the bias covers the
core and pgate's run passes overhead. The core now labels vdd on its met2
line beside pgate and ngate as well, the top script takes the highest
layer on which a port is labelled, and the drop lands on that line left of
the bias (core LVS and the macro's DRC and LVS pass).

43 Inner probes through maavr_top read nothing
==============================================

With the macro listed in signoff/maavr.toml, the start-up bench stopped on
"no such vector bias_branch_na" at tt. The macro's extraction is flat and
names the bias's nsrc xbias_nsrc. signoff rewrites a probe such as
v(xm.xbias.nsrc) for an instance of a listed cell that the deck places
itself, but the deck placed maavr_top, whose xm holds the macro, and the
probe v(xtop.xm.xbias.nsrc) was left as written. The benches that read inner
nets (startup, buf_startup, noise, buf_noise, cmp and nodecap) now place
maavr_macro themselves with the chip's two ties, and the start-up, node-a
and comparator benches read their figures again at tt (``signoff sim`` at
tt, extracted macro).

44 Macro's own row on a bench that places a block alone
=======================================================

The macro's configuration first took its row from the start-up bench,
which also places a bare maavr_bias held at the end-of-run levels. That
configuration lists only the macro, so ngspice stopped on "unknown subckt
maavr_bias". The row macro_startup now reads the buffered start-up bench,
which places two macros and nothing else and crosses every block, and reads
124.25 us at tt (``signoff sim`` of buf_startup on the macro's
configuration).

45 Resistor contact slots at the poly's end
===========================================

The kit's KLayout deck with its front-end rules on (sky130A.lydrc, FEOL
set true) found 20 licon.15 faults in maavr_bias, 68 in maavr_buf and 88 in
the macro: NPC enclosed each res_high_po slot by 0.095 um, against 0.1 um.
res_leg in layout/sky130_draw.py put the 0.08 um gap of each head between
the body and the slot, so the slot ran out to the end of the poly, where
the NPC reaches only 0.095 um further. The kit's generator puts the gap at
the poly's end. The slot now starts at the body, as there, and the NPC
encloses it by 0.175 um; the li grows 0.08 um into the body as the
generator's does. signoff's own KLayout deck (sky130A_mr.drc) has no rule
licon.15 and Magic's full rules passed the old slots, so ``make
npc-enclosure`` now checks the rule on every drawn cell. The extracted
bias keeps its legs of 90 um, and its wire capacitances moved by at most
0.0011 fF (``signoff extract`` of the bias before and after).
