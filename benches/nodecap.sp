* nodecap: capacitance of node a at codes 57 and 63 of range 0
* ============================================================================
* nodecap.sp : node a admittance from an AC test current
* ============================================================================

vdd   vdd 0 {vdd}
* the macro sits at the deck's top level, so signoff finds its blocks' inner nets
* in the extraction; the chip's ties of maavr_top are made here
xm    vdd vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en
+     vref_buf vref_buf maavr_macro
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p

* code lines through the logic's output impedance
vb0   b0 0 0
vb1   b1 0 0
vb2   b2 0 0
vb3   b3 0 0
vb4   b4 0 0
vb5   b5 0 0
vb6   b6 0 0
rb0   b0 code0 1k
rb1   b1 code1 1k
rb2   b2 code2 1k
rb3   b3 code3 1k
rb4   b4 code4 1k
rb5   b5 code5 1k
rb6   b6 code6 1k
ren   cmp_en 0 1k
rvt   vtrim  0 10k

* AC test current into node a
* The source reaches node a by its hierarchical name, because the core has no
* port there. Its DC value is zero, so the operating point is left alone.
iprobe 0 xm.xcore.a dc 0 ac 1

.control
let level = 0
op
let level = v(vdd)
destroy

* ----------------------------------------------------------------------------
* Code 57 of range 0
* ----------------------------------------------------------------------------
* Range 0 puts every M2 finger on node a, so it is the larger of the two.
* At 1 MHz the susceptance of node a is about ten times its conductance,
* and the switches' resistance has not yet cut the segment gates off.
* Below about 100 kHz the figure reads 3% to 4% lower, because VREF follows
* node a there.
* A figure is printed only where the susceptance is at least five times the
* conductance, so that a conductance is never read as a capacitance. The
* narrower native units of the range design brought the ratio from about 20
* to about 10.
alter vb0 dc = $&level
alter vb3 dc = $&level
alter vb4 dc = $&level
alter vb5 dc = $&level
ac lin 1 1meg 1meg
let admittance = 1 / v(xm.xcore.a)
let cap_a_pf = 1e12 * imag(admittance) / (2 * pi * 1e6)
let ratio_a = imag(admittance) / real(admittance)
echo ratio_a = $&ratio_a
if ratio_a >= 5
  echo cap_a_pf = $&cap_a_pf
else
  echo no cap_a_pf: node a is not capacitive at 1 MHz, code 57 of range 0
end
destroy

* ----------------------------------------------------------------------------
* Code 63 of range 0
* ----------------------------------------------------------------------------
alter vb1 dc = $&level
alter vb2 dc = $&level
ac lin 1 1meg 1meg
let admittance = 1 / v(xm.xcore.a)
let cap_a63_pf = 1e12 * imag(admittance) / (2 * pi * 1e6)
let ratio_a63 = imag(admittance) / real(admittance)
echo ratio_a63 = $&ratio_a63
if ratio_a63 >= 5
  echo cap_a63_pf = $&cap_a63_pf
else
  echo no cap_a63_pf: node a is not capacitive at 1 MHz, code 63
end
.endc
.end
