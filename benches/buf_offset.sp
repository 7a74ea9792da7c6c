* buf_offset: offset of the output buffer at code 57 of range 0
* ============================================================================
* buf_offset.sp : VREF_BUF against VREF at the operating point
* ============================================================================
.include spice/maavr_top.spice

* supply and macro
vdd    vdd      0   {vdd}
xtop   vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
cvref  vref     0   2p
cl     vref_buf 0   2p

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

.control
save v(vref) v(vref_buf)
op
let vref_v = v(vref)
let vref_buf_v = v(vref_buf)
let offset_mv = 1000 * (vref_buf_v - vref_v)
echo vref_v = $&vref_v
echo vref_buf_v = $&vref_buf_v

* A buffer that is off or railed leaves the row without a figure.
let running = (vref_buf_v ge 0.3) * (vref_v ge 0.35) * (vref_v le 0.55)
if running = 1
  echo offset_mv = $&offset_mv
else
  echo no offset_mv: VREF or VREF_BUF is out of its working range
end
.endc
.end
