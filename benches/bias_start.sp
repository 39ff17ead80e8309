bias_start: bias cell start-up from en, settling, output values, supply current
* en (1.2 V logic) rises at 10 ns with a 50 ps edge behind 200 ohm. Each vb_* carries the gate load of
* the tails it feeds (l=1u, w = 2u x I/50uA: ring 2.4 mA, dividers 2.0 mA, buffer 1.8 mA, with the
* core's 150 um of wire, 30 fF), vb_ring also the ring's band decoder; iref_cp feeds a copy of the
* pump's reference diode (w=8u l=2u ng=8)
* behind its 100 um of wire. The tails' drain current comes from a separate supply, so i(vsup) is the
* bias cell alone.
vsup vdda 0 {vdd}
vtl vddl 0 {vdd}
ven en_s 0 pulse(0 {vdig} 10n 50p 50p 1u 2u)
ren en_s en 200
xdut vdda 0 en vb_ring vb_div vb_buf iref_cp vmid bias
* loads: the tails' gates (drains at vddl)
xtr vddl vb_ring 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=24
xtd vddl vb_div 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=20
xtb vddl vb_buf 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=18
* the ring's band decoder on vb_ring: its reference into its PMOS diode and its DAC's 30 units (372 um2 of
* gate, the kit's devices at the ring's sizes). The units' drains sit at 0 V as at code 0 (switches off):
* a gate in triode carries its whole channel charge, the decoder's largest load on vb_ring.
xdr dref vb_ring 0 0 sg13_lv_nmos w=0.3u l=40u
xdp dref dref vddl vddl sg13_lv_pmos w=0.5u l=8u
xdu 0 vb_ring 0 0 sg13_lv_nmos w=0.3u l=40u m=30
cwr vb_ring 0 30f
cwd vb_div 0 30f
cwb vb_buf 0 30f
cwi iref_cp 0 20f
rwi iref_cp icp_w 50
vsi icp_w icp_d 0
xcpd icp_d icp_d 0 0 sg13_lv_nmos w=8u l=2u ng=8 m=1
cwm vmid 0 20f
.option method=trap
.tran 20p 400n
.control
run
let vf = v(vb_ring)[length(v(vb_ring))-1]
let bad = abs(v(vb_ring)-vf) gt 0.01*vf
let tsr = (vecmax(time*bad) - 10n)*1e9
let if = i(vsi)[length(time)-1]
let badi = abs(i(vsi)-if) gt 0.01*abs(if)
let tsi = (vecmax(time*badi) - 10n)*1e9
let vfm = v(vmid)[length(time)-1]
let badm = abs(v(vmid)-vfm) gt 0.01*vfm
let tsm = (vecmax(time*badm) - 10n)*1e9
meas tran isup_avg avg i(vsup) from=350n to=400n
meas tran vbdiv_end find v(vb_div) at=399n
meas tran vbbuf_end find v(vb_buf) at=399n
echo "settle_vb_ring_ns = $&tsr"
echo "settle_iref_cp_ns = $&tsi"
echo "settle_vmid_ns = $&tsm"
echo "vb_ring_v = $&vf"
let ifu = if*1e6
echo "iref_cp_ua = $&ifu"
echo "vmid_v = $&vfm"
let itot = -isup_avg*1e6
echo "itotal_ua = $&itot"
let ptot = -isup_avg*v(vdda)[0]*1e3
echo "power_mw = $&ptot"
wrdata bias_start.txt v(en) v(vb_ring) v(vb_div) v(vb_buf) i(vsi) v(vmid)
.endc
.end
