* buf_noise: output noise and supply rejection of VREF_BUF at code 57 of range 0
* ============================================================================
* buf_noise.sp : buffered output noise, low-frequency band and PSRR
* ============================================================================

* supply and macro
vdd    vdd      0   dc {vdd} ac 1
* the macro sits at the deck's top level, so signoff finds its blocks' inner nets
* in the extraction; the chip's ties of maavr_top are made here
xm     vdd vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en
+      vref_buf vref_buf maavr_macro
cvref  vref     0   2p
cl     vref_buf 0   2p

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

* code 57 of range 0, cmp_en low and BUF_EN high from logic-level sources
vhi    hi       0   {vdd}
rc0    code0    hi  1k
rc1    code1    0   1k
rc2    code2    0   1k
rc3    code3    hi  1k
rc4    code4    hi  1k
rc5    code5    hi  1k
rc6    code6    0   1k
ren    cmp_en   0   1k
rbuf   buf_en   hi  1k
rvt    vtrim    0   10meg       $ VTRIM left open in mission mode

* ngspice refuses .noise under KLU. The last option line wins, so this one
* overrides any klu that the configuration adds to the header.
.options klu=0

.control
* ngspice devices make no noise in transient, so every noise figure here is
* an estimate from the small-signal .noise analysis around the operating
* point.

* Working vectors are made before the first analysis, so destroy keeps them.
let vref_v = 0
let vref_buf_v = 0
let running = 0
let noise_1khz_nv = 0
let band_uv = 0
let res_power = 0
let noise_res_pct = 0
let psrr_db = 0
let vref_psrr_db = 0
op
let vref_v = v(vref)
let vref_buf_v = v(vref_buf)
echo vref_v = $&vref_v
echo vref_buf_v = $&vref_buf_v
destroy
let running = (vref_buf_v ge 0.3) * (vref_v ge 0.35) * (vref_v le 0.55)

* ----------------------------------------------------------------------------
* Spot noise at 1 kHz
* ----------------------------------------------------------------------------
noise v(vref_buf) vdd dec 10 1k 10k
setplot previous
let noise_1khz_nv = 1e9 * onoise_spectrum[0]

* ----------------------------------------------------------------------------
* Band of the slow ADC, 0.1 Hz to 10 Hz
* ----------------------------------------------------------------------------
noise v(vref_buf) vdd dec 20 0.1 10 1
let band_uv = 1e6 * onoise_total

* poly resistor part, from the copy of the string
alter @fnoise[gain] = 1
noise v(vref_buf) vdd dec 20 0.1 10 1
foreach leg 1 2 3 4 5 6 7 8
  let res_power = res_power + onoise_total_r.xnoise.xr{$leg}.rbody^2
  let res_power = res_power + onoise_total_r.xnoise.xr{$leg}.rhead^2
end
let noise_res_pct = 100 * res_power / (1e-12 * band_uv^2)
echo noise_res_pct = $&noise_res_pct
alter @fnoise[gain] = 0

* ----------------------------------------------------------------------------
* Supply rejection at 1 kHz
* ----------------------------------------------------------------------------
ac lin 1 1k 1k
let psrr_db = db(v(vref_buf))
let vref_psrr_db = db(v(vref))
echo vref_psrr_db = $&vref_psrr_db

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The band figure is withheld when the poly resistors are silent, because a
* resistor model that drops its noise would make the figure read low.
if running = 1
  echo noise_1khz_nv = $&noise_1khz_nv
  echo psrr_db = $&psrr_db
  if res_power > 0
    echo noise_int_uv = $&band_uv
  else
    echo no noise_int_uv: the poly resistors make no noise
  end
else
  echo no buffer figures: VREF or VREF_BUF is out of its working range
end
.endc
.end
