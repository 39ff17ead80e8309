lpf_preset: loop filter preset to vmid from v0 (0.3..1.2 V) with the ring on vctrl and vmid from the bias cell, settling of every capacitor node, driver current, filter values
* v0 (start of every capacitor node) and code (the ring's band) are given by the runner, e.g. v0=0.3 or
* v0=1.2 with code=15, the band with the most vctrl capacitance (about 1.46 pF at typ).
* The real bias cell gives vmid (8 uA into 94 kohm, 100 um of wire) and the ring's tail bias; the real
* ring oscillates at its band on vctrl. Both have their own supply, so i(VDDA) is the filter alone.
* As in the sequencer, the bias cell is enabled first (en at 5 ns) and preset rises 16 reference cycles
* later (165 ns); until then the filter's nodes hold v0. The run starts from the .ic state with every
* other node at 0 V (uic), because the operating point with the filter's nodes held by .ic fails at
* slow (a NaN from a thermal node, then no first time step), with the bias cell on or off. The ring's
* start moves the filter's charge a little: lpf_v0 is n1 at the preset edge.
.param vmidv=0.62
.param b3v={vdig*floor(code/8)}
.param b2v={vdig*(floor(code/4)-2*floor(code/8))}
.param b1v={vdig*(floor(code/2)-2*floor(code/4))}
.param b0v={vdig*(code-2*floor(code/2))}
* supplies (separate sources so the driver's sourced and sunk currents are seen apart)
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDDN vddn 0 {vdd}
* dc: the AC runs below take the operating point with the bias cell running (off, it ends on a NaN)
VEN ens 0 dc {vdig} pulse(0 {vdig} 5n 50p 50p 1 2)
REN ens en 200
* the kit's MIM density as a vector, for the area below
VCAR car 0 {cap_carea*1e15}
* bias cell with its wires and the pump's reference diode
XBIAS vddn 0 en vb_ring vb_div vb_buf iref_cp vmid bias
CWR vb_ring 0 30f
CWD vb_div 0 30f
CWB vb_buf 0 30f
CWI iref_cp 0 20f
CWM vmid 0 20f
XCPD iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=8
* preset: 1.2 V logic edge at 165 ns, 30 ps, behind 100 ohm
VPR prs 0 pulse(0 {vdig} 165n 30p 30p 1 2)
RPR prs preset 100
* pump output off: its drain capacitance on in, ~30 fF
CPO in 0 30f
* the ring on vctrl through the core's 100 um of wire, its tap loaded like its replica (89 fF a side).
* The two loads differ by 3 %, so that the common mode's rise as the ring's bias comes up also kicks
* it differentially: from a symmetrical start it need not oscillate at all.
VB3 b3 0 {b3v}
VB2 b2 0 {b2v}
VB1 b1 0 {b1v}
VB0 b0 0 {b0v}
RWV vctrl vctrl_r 50
CWV vctrl 0 20f
* the pump off in preset: the ring's bias filter bypassed
VCPEN cpen 0 0
XRING vddn 0 vctrl_r b3 b2 b1 b0 vb_ring cpen rp rn ring
XCTP rp 0 cap_cmim w=7.7u l=7.7u
XCTN rn 0 cap_cmim w=7.6u l=7.6u
XDUT vdda vssa in vctrl preset vmid lpf
.ic v(in)={v0} v(vctrl)={v0} v(xdut.n1)={v0}
* the MIMs' inner plates (behind the kit's 55 mohm), or uic starts them at 0 V and takes the charge
.ic v(xdut.xc1.1)={v0} v(xdut.xc2.1)={v0} v(xdut.xc3.1)={v0}

* a second filter, preset low, for the values as built (small-signal at the preset-off operating point;
* its own supply, as the third)
VAV av 0 dc {vmidv} ac 1
VCT ct 0 dc {vmidv}
VPV pv 0 0
XVAL vddn vssa av ct pv vmv lpf
* and a third for C3: ac on vctrl with in held
VAI ai 0 dc {vmidv}
VAC ac3 0 dc {vmidv} ac 1
XVC3 vddn vssa ai ac3 pv vmv lpf
* their own vmid, so that the bias cell drives the preset filter alone
VMV vmv 0 {vmidv}

* observation of vctrl through 1 ns, off the circuit: the ring puts a few mV of ripple at its own
* frequency on vctrl, which is not the preset's error
EVO vco 0 vctrl 0 1
RVO vco vcf 1k
CVO vcf 0 1p

.option method=trap
* the output devices' drain currents are the driver's sourced and sunk currents
.control
save all @n.xdut.xmp.nsg13_lv_pmos[ids] @n.xdut.xmn.nsg13_lv_nmos[ids]
tran 10p 265n 0 10p uic
* settling: last time a node is more than 1 mV from vmid as the bias cell ends it, counted from the
* preset edge (the driver's own turn-on kicks vmid, and the filter follows it back)
meas tran vmid_end avg v(vmid) from=260n to=265n
meas tran vc_lo min v(vctrl) from=255n to=265n
meas tran vc_hi max v(vctrl) from=255n to=265n
let tol = 1e-3
let e_in = abs(v(in) - vmid_end)
let e_n1 = abs(v(xdut.n1) - vmid_end)
let e_vc = abs(v(vcf) - vmid_end)
let ts_in = vecmax(time * (e_in gt tol)) - 165e-9
let ts_n1 = vecmax(time * (e_n1 gt tol)) - 165e-9
let ts_vc = vecmax(time * (e_vc gt tol)) - 165e-9
let ts_in_ns = ts_in*1e9
let ts_n1_ns = ts_n1*1e9
let ts_vc_ns = ts_vc*1e9
let ts_max = vecmax(ts_in_ns)
if ts_n1_ns > ts_max
  let ts_max = ts_n1_ns
end
if ts_vc_ns > ts_max
  let ts_max = ts_vc_ns
end
meas tran isrc_pk max @n.xdut.xmp.nsg13_lv_pmos[ids] from=165n to=265n
meas tran isnk_pk max @n.xdut.xmn.nsg13_lv_nmos[ids] from=165n to=265n
meas tran i_stand avg i(VDDA) from=255n to=265n
meas tran err_end avg v(xdut.n1) from=260n to=265n
meas tran vmid_min min v(vmid) from=165n to=265n
meas tran vmid_max max v(vmid) from=165n to=265n
let isrc_ma = isrc_pk*1000
let isnk_ma = isnk_pk*1000
let istand_ua = -i_stand*1e6
let err_end_mv = (err_end - vmid_end)*1000
let vmid_end_v = vmid_end
let vc_ripple_mv = (vc_hi - vc_lo)*1000
meas tran v0_v find v(xdut.n1) at=165n
let carea = v(car)[0]*1e-15
let vmid_kick_mv = (vmid_max - vmid_min)*1000
echo "lpf_v0 = $&v0_v"
echo "lpf_settle_in_ns = $&ts_in_ns"
echo "lpf_settle_n1_ns = $&ts_n1_ns"
echo "lpf_settle_vctrl_ns = $&ts_vc_ns"
echo "lpf_settle_ns = $&ts_max"
* 100 ns means the node was still outside 1 mV at the end of the run: not settled
let settled = ts_max lt 94
echo "lpf_settled = $&settled"
echo "lpf_drv_source_peak_ma = $&isrc_ma"
echo "lpf_drv_sink_peak_ma = $&isnk_ma"
echo "lpf_standing_ua = $&istand_ua"
echo "lpf_n1_error_end_mv = $&err_end_mv"
echo "lpf_vmid_disturb_mv = $&vmid_kick_mv"
echo "lpf_vmid_v = $&vmid_end_v"
echo "lpf_vctrl_ripple_mv = $&vc_ripple_mv"
wrdata lpf_preset_tran.txt v(in) v(xdut.n1) v(vctrl) v(vmid) v(preset) i(VDDA) i(VSSA) v(vcf)

* values as built: R3 and C1+C2 at 1 kHz, R1*C1 from the n1/in ratio at 500 kHz, C2 at 1 GHz
ac lin 1 1e3 1e3
let r3 = 1/real(i(VCT))
let ct = imag(-i(VAV))/(2*pi*1e3)
ac lin 1 5e5 5e5
let hr = 1/v(xval.n1)
let r3 = ac1.r3
let ct = ac1.ct
let tau1 = imag(hr)/(2*pi*5e5)
ac lin 1 1e9 1e9
let w = 2*pi*1e9
let r3 = ac2.r3
let ct = ac2.ct
let tau1 = ac2.tau1
let carea = tran1.carea
let yh = -i(VAV) - 1/r3
let c2 = imag(yh)/w
let c1 = ct - c2
let r1 = tau1/c1
let c2 = (imag(yh) - imag(1/(r1 + 1/j(w*c1))))/w
let c1 = ct - c2
let r1 = tau1/c1
let c3 = imag(-i(VAC))/w
let r1_k = r1/1000
let r3_k = r3/1000
let c1_p = c1*1e12
let c2_p = c2*1e12
let c3_f = c3*1e15
let mim_mm2 = (c1 + c2 + c3)/carea*1e-6
echo "lpf_r1_kohm = $&r1_k"
echo "lpf_c1_pf = $&c1_p"
echo "lpf_c2_pf = $&c2_p"
echo "lpf_r3_kohm = $&r3_k"
echo "lpf_c3_ff = $&c3_f"
echo "lpf_mim_area_mm2 = $&mim_mm2"
.endc
.end
