lpf_preset: loop filter preset to vmid from v0 (0.3..1.2 V), settling of every capacitor node, driver current, filter values
* v0 (start of every capacitor node) is given by the runner: v0=0.3 or v0=1.2
.param vmidv=0.75
* supplies (separate sources so the driver's sourced and sunk currents are seen apart)
VDDA vdda 0 {vdd}
VSSA vssa 0 0
* vmid from a high-impedance source, like the bias cell's divider: 0.75 V behind 50 kohm and 3 pF
VMS vms 0 {vmidv}
* the same values as vectors for the checks below
VREFM refm 0 {vmidv}
VPRM prm 0 {v0}
VCAR car 0 {cap_carea*1e15}
RMS vms vmid 50k
CMS vmid 0 3p
* preset: 1.2 V logic edge at 5 ns, 30 ps, behind 100 ohm
VPR prs 0 pulse(0 {vdig} 5n 30p 30p 1 2)
RPR prs preset 100
* pump output off: its drain capacitance on in, ~30 fF
CPO in 0 30f
* the ring's control input: 0.5 pF of MIM as a stand-in (the ring states 0.2-0.7 pF)
XCR vctrl vssa cap_cmim w=18.2u l=18.2u
XDUT vdda vssa in vctrl preset vmid lpf
.ic v(in)={v0} v(vctrl)={v0} v(xdut.n1)={v0}

* a second filter, preset low, for the values as built (small-signal at the preset-off operating point)
VAV av 0 dc {vmidv} ac 1
VCT ct 0 dc {vmidv}
VPV pv 0 0
XVAL vdda vssa av ct pv vmid lpf
* and a third for C3: ac on vctrl with in held
VAI ai 0 dc {vmidv}
VAC ac3 0 dc {vmidv} ac 1
XVC3 vdda vssa ai ac3 pv vmid lpf

.option method=trap
* the output devices' drain currents are the driver's sourced and sunk currents
.control
save all @n.xdut.xmp.nsg13_lv_pmos[ids] @n.xdut.xmn.nsg13_lv_nmos[ids]
tran 10p 100n 0 10p
* settling: last time a node is more than 1 mV from vmid, counted from the preset edge
let tol = 1e-3
let e_in = abs(v(in) - v(refm))
let e_n1 = abs(v(xdut.n1) - v(refm))
let e_vc = abs(v(vctrl) - v(refm))
let ts_in = vecmax(time * (e_in gt tol)) - 5e-9
let ts_n1 = vecmax(time * (e_n1 gt tol)) - 5e-9
let ts_vc = vecmax(time * (e_vc gt tol)) - 5e-9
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
meas tran isrc_pk max @n.xdut.xmp.nsg13_lv_pmos[ids] from=5n to=100n
meas tran isnk_pk max @n.xdut.xmn.nsg13_lv_nmos[ids] from=5n to=100n
meas tran i_stand avg i(VDDA) from=90n to=100n
meas tran err_end avg v(xdut.n1) from=95n to=100n
meas tran vmid_min min v(vmid) from=5n to=100n
meas tran vmid_max max v(vmid) from=5n to=100n
let isrc_ma = isrc_pk*1000
let isnk_ma = isnk_pk*1000
let istand_ua = -i_stand*1e6
let err_end_mv = (err_end - v(refm)[0])*1000
let v0_v = v(prm)[0]
let carea = v(car)[0]*1e-15
let vmid_kick_mv = (vmid_max - vmid_min)*1000
echo "lpf_v0 = $&v0_v"
echo "lpf_settle_in_ns = $&ts_in_ns"
echo "lpf_settle_n1_ns = $&ts_n1_ns"
echo "lpf_settle_vctrl_ns = $&ts_vc_ns"
echo "lpf_settle_ns = $&ts_max"
* 95 ns means the node was still outside 1 mV at the end of the run: not settled
let settled = ts_max lt 94
echo "lpf_settled = $&settled"
echo "lpf_drv_source_peak_ma = $&isrc_ma"
echo "lpf_drv_sink_peak_ma = $&isnk_ma"
echo "lpf_standing_ua = $&istand_ua"
echo "lpf_n1_error_end_mv = $&err_end_mv"
echo "lpf_vmid_disturb_mv = $&vmid_kick_mv"
wrdata lpf_preset_tran.txt v(in) v(xdut.n1) v(vctrl) v(vmid) v(preset) i(VDDA) i(VSSA)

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
