* ring_bias_noise: the noise of the ring's tail gate and rails, from the bias cell and the rail ladder
*-----------------------------------------------------------------------------------------------
* ring_bias_noise.sp  bias lines' noise, alone and through the ring's gains
*-----------------------------------------------------------------------------------------------
* The runner gives `code`, `vc`, the ring's gains ktail and kr0..kr4 (Hz/V, from ring_step.sp) and
* includes the probe as in ring_kick.sp. The supply and vctrl are noiseless sources: what they carry is
* counted elsewhere or not at all. fsum is the frequency that the bias lines move together, in Hz,
* so that their shared sources (the bias cell's mirrors feed both the tails and the rail reference)
* add as amplitudes. The ring sits at its balanced operating point, which the bias lines do not see.
.param dtail=0 dr0=0 dr1=0 dr2=0 dr3=0 dr4=0

.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}

* supplies
Vdda  vdda 0 {vdd}
Ven   en   0 {vdig}
Vcpen cpen 0 {vdig}

* band code behind 100 ohm
Vb3   b3s 0 {b3v}
Vb2   b2s 0 {b2v}
Vb1   b1s 0 {b1v}
Vb0   b0s 0 {b0v}
Rb3   b3s b3 100
Rb2   b2s b2 100
Rb1   b1s b1 100
Rb0   b0s b0 100

* bias cell with its outputs loaded as in the core
xbias vdda 0 en vb_ring vb_div vb_buf iref_cp vmid bias
cw_vbring_150u vb_ring 0 30f
cw_vbdiv_150u  vb_div  0 30f
cw_vbbuf_150u  vb_buf  0 30f
cw_iref_100u   iref_cp 0 20f
cw_vmid_100u   vmid    0 20f
rw_iref_100u   iref_cp iref_cp_cp 50
XMref iref_cp_cp iref_cp_cp 0 0 sg13_lv_nmos w=8u l=2u ng=8

* control voltage through the filter's R3
Vctl  vcs 0 dc {vc} ac 1
Rctl  vcs vctrl 1k

* tap load: first div2 and output buffer, each behind 60 um of wire
Rwdp  outp ldp 30
Rwdn  outn ldn 30
Cwdp  ldp 0 12f
Cwdn  ldn 0 12f
Rwbp  outp lbp 30
Rwbn  outn lbn 30
Cwbp  lbp 0 12f
Cwbn  lbn 0 12f
Xdiv  vdda 0 vb_div ldp ldn d1p d1n div2
Cd1p  d1p 0 54f
Cd1n  d1n 0 54f
Xbuf  vdda 0 vb_buf lbp lbn bop bon outbuf
Cbop  bop 0 50f
Cbon  bon 0 50f

* start near the bias cell's own operating point, because the ring's decoder and rail reference
* otherwise pull Newton's first steps into the bandgap's zero-current state
.nodeset v(xbias.vpg)=0.87 v(xbias.a)=0.70 v(xbias.b)=0.70 v(xbias.c)=0.64 v(xbias.d1)=0.90
.nodeset v(vb_ring)=0.64 v(vb_div)=0.64 v(vb_buf)=0.64


* frequency moved by the bias lines
Efsum fsum 0 poly(6) k_tail 0 k_rail0 0 k_rail1 0 k_rail2 0 k_rail3 0 k_rail4 0
+ 0 {ktail} {kr0} {kr1} {kr2} {kr3} {kr4}

.control
noise v(fsum) Vctl dec 10 10k 10meg
setplot noise1
wrdata bias_fsum.txt onoise_spectrum
noise v(k_tail) Vctl dec 10 10k 10meg
setplot noise3
wrdata bias_tail.txt onoise_spectrum
noise v(k_rail0) Vctl dec 10 10k 10meg
setplot noise5
wrdata bias_rail0.txt onoise_spectrum
noise v(k_rail1) Vctl dec 10 10k 10meg
setplot noise7
wrdata bias_rail1.txt onoise_spectrum
noise v(k_rail2) Vctl dec 10 10k 10meg
setplot noise9
wrdata bias_rail2.txt onoise_spectrum
noise v(k_rail3) Vctl dec 10 10k 10meg
setplot noise11
wrdata bias_rail3.txt onoise_spectrum
noise v(k_rail4) Vctl dec 10 10k 10meg
setplot noise13
wrdata bias_rail4.txt onoise_spectrum
.endc
.end
