* ring_speed: simulation cost of the ring alone, 100 ns at a 6.25 ps max step near 3.2 GHz
* Parameter (given by the runner): code (band; 3 is about 3.2 GHz at vmid, typical).
* vctrl held at vmid 0.75 V behind 1 kohm; outputs loaded with ~30 fF cap_cmim a side.
.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}
Vdda vdda 0 {vdd}
Vb3 b3s 0 {b3v}
Vb2 b2s 0 {b2v}
Vb1 b1s 0 {b1v}
Vb0 b0s 0 {b0v}
Rb3 b3s b3 100
Rb2 b2s b2 100
Rb1 b1s b1 100
Rb0 b0s b0 100
Ibias 0 vb 50u
XMD vb vb 0 0 sg13_lv_nmos w=2u l=1u
Vctl vcs 0 0.75
Rctl vcs vctrl 1k
Xring vdda 0 vctrl b3 b2 b1 b0 vb outp outn ring
XCLp outp 0 cap_cmim w=4.4u l=4.4u
XCLn outn 0 cap_cmim w=4.4u l=4.4u
.ic v(outp)=1.5 v(outn)=1.2
.option method=trap
.control
tran 1p 100n 0 6.25p
meas tran ta when v(outp)=v(outn) rise=50
meas tran tb when v(outp)=v(outn) rise=250
let f_ghz = 200/(tb-ta)/1e9
echo "speed_f_ghz = $&f_ghz"
rusage cputime
.endc
.end
