* noise: output noise of the reference at code 57 of range 0
* ============================================================================
* noise.sp : output noise, low-frequency band and resistor share
* ============================================================================

vdd   vdd 0 dc {vdd} ac 1
* the macro sits at the deck's top level, so signoff finds its blocks' inner nets
* in the extraction; the chip's ties of maavr_top are made here
xm    vdd vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en
+     vref_buf vref_buf maavr_macro
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p

* copy of the bias string
* vnoise holds the copy at 0 V, so it carries no DC current, and fnoise puts
* its noise current, 4kT/R, into nsrc as the Norton equivalent of the
* string's thermal noise. fnoise starts at a gain of 0, so the string is
* counted once, by its own devices, and the control section raises the gain
* only for the run that reads the string's part.
.include benches/bias_string.inc
vnoise   noise  0  0
xnoise   noise  0  bias_string
fnoise   0  xm.xbias.nsrc  vnoise  0

* code 57 of range 0 through the logic's output impedance
vlow  low  0 0
vhigh high 0 {vdd}
rb0   high code0 1k
rb1   low  code1 1k
rb2   low  code2 1k
rb3   high code3 1k
rb4   high code4 1k
rb5   high code5 1k
rb6   low  code6 1k
ren   cmp_en 0 1k
rvt   vtrim  0 10meg       $ VTRIM left open in mission mode

* ngspice refuses .noise under KLU. The last option line wins, so this one
* overrides any klu that the configuration adds to the header.
.options klu=0

.control
* ngspice devices make no noise in transient, so every figure here is an
* estimate from the small-signal .noise analysis around the operating point.

op
let vref_v = v(vref)
echo vref_v = $&vref_v
destroy

* ----------------------------------------------------------------------------
* Spot noise at 1 kHz
* ----------------------------------------------------------------------------
noise v(vref) vdd dec 10 1k 10k
setplot previous
let spot_hz = frequency[0]
let noise_1khz_nv = 1e9 * onoise_spectrum[0]
echo spot_hz = $&spot_hz
echo noise_1khz_nv = $&noise_1khz_nv

* ----------------------------------------------------------------------------
* Band of the slow ADC, 0.1 Hz to 10 Hz
* ----------------------------------------------------------------------------
noise v(vref) vdd dec 20 0.1 10 1
let band_uv = 1e6 * onoise_total
set band = "$&band_uv"

* poly resistor part, from the copy of the string
alter @fnoise[gain] = 1
noise v(vref) vdd dec 20 0.1 10 1
let res_power = 0
foreach leg 1 2 3 4 5 6 7 8
  let res_power = res_power + onoise_total_r.xnoise.xr{$leg}.rbody^2
  let res_power = res_power + onoise_total_r.xnoise.xr{$leg}.rhead^2
end
let noise_res_uv = 1e6 * sqrt(res_power)
let noise_res_pct = 100 * res_power / (1e-12 * $band^2)
echo noise_res_uv = $&noise_res_uv
echo noise_res_pct = $&noise_res_pct

* The band figure is withheld when the poly resistors are silent, because a
* resistor model that drops its noise would make the figure read low.
if res_power > 0
  echo noise_int_uv = $band
else
  echo no noise_int_uv: the poly resistors make no noise
end
.endc
.end
