* powcal_core: the PLL's analog core, its leaf blocks joined with estimated wire loads.
*
* Wire loads are plain elements named for the length they stand for: a 0.2 um Metal2-Metal4 signal
* wire is taken as 0.2 fF/um to its surroundings and 0.5 ohm/um in series (estimate before layout).
* Every designed R and C sits inside the leaf blocks as the kit's device.
*
* Ports:
*   vdda vssa     1.5 V analog supply
*   vddd vssd     1.2 V supply of the detector, counter and level shifters' inputs
*   ref           100 MHz reference, 1.2 V logic
*   b3..b0        band code (1.2 V logic)
*   n2 n1 n0      counter code, ratio - 4 (1.2 V logic)
*   i3..i0        pump current code (1.2 V logic), 48 uA a count
*   en            bias enable (1.2 V logic)
*   cpen          pump enable (1.2 V logic)
*   preset        filter preset to vmid (1.2 V logic)
*   restart       counter restart, held high then released on a reference edge (1.2 V logic)
*   outp outn     tile clock, CML into the tree (50 fF a side outside)
*   fb            divider output to the detector (1.2 V), brought out for the bench and the logic
*   vctrl         ring control voltage (observation only)
*   inwin         detector's in-window flag (1.2 V), to the logic
*   late          detector's sign, up outlasted dn at the last fb edge (1.2 V), to the logic
*
* Each wire below names its length; the differential ones are laid as pairs.
.subckt powcal_core vdda vssa vddd vssd ref b3 b2 b1 b0 n2 n1 n0 i3 i2 i1 i0 en cpen preset restart outp outn fb vctrl inwin late

* bias cell: tail biases, pump reference current, vmid
xbias vdda vssa en vb_ring vb_div vb_buf iref_cp vmid bias
* bias lines run 150 um to the ring, dividers and buffer, 100 um to the pump and filter
cw_vbring_150u vb_ring vssa 30f
cw_vbdiv_150u vb_div vssa 30f
cw_vbbuf_150u vb_buf vssa 30f
cw_iref_100u iref_cp vssa 20f
cw_vmid_100u vmid vssa 20f
rw_iref_100u iref_cp iref_cp_cp 50

* ring: vctrl arrives 100 um from the filter
xring vdda vssa vctrl_r b3 b2 b1 b0 vb_ring cpen ro_p ro_n ring
rw_vctrl_100u vctrl vctrl_r 50
cw_vctrl_100u vctrl vssa 20f

* ring tap to the first divider and the output buffer: 60 um a side, split at the tap
rw_rop_60u ro_p ro_p_d 30
rw_ron_60u ro_n ro_n_d 30
cw_rop_60u ro_p_d vssa 12f
cw_ron_60u ro_n_d vssa 12f
rw_robp_60u ro_p ro_p_b 30
rw_robn_60u ro_n ro_n_b 30
cw_robp_60u ro_p_b vssa 12f
cw_robn_60u ro_n_b vssa 12f

* dividers: ring/2 -> /2 -> CMOS, 40 um between stages
xdiv1 vdda vssa vb_div ro_p_d ro_n_d d1p d1n div2
rw_d1p_40u d1p d1p_w 20
rw_d1n_40u d1n d1n_w 20
cw_d1p_40u d1p_w vssa 8f
cw_d1n_40u d1n_w vssa 8f
xdiv2 vdda vssa vb_div d1p_w d1n_w d2p d2n div2 mt=5 mk=2
rw_d2p_40u d2p d2p_w 20
rw_d2n_40u d2n d2n_w 20
cw_d2p_40u d2p_w vssa 8f
cw_d2n_40u d2n_w vssa 8f
xc2c vdda vssa vddd vssd d2p_w d2n_w clk800 cml2cmos
cw_clk_30u clk800 vssa 6f

* counter and detector: the counter output runs 80 um to the detector (and out to the logic)
xcnt vddd vssd clk800 n2 n1 n0 restart fbc tspc_div_restart
rw_fb_80u fbc fb 40
cw_fb_80u fb vssa 16f
xpfd vddd vssd ref fb up upb dn dnb inwin late pfd
cw_up_50u up vssa 10f
cw_upb_50u upb vssa 10f
cw_dn_50u dn vssa 10f
cw_dnb_50u dnb vssa 10f

* pump into the filter, 50 um
xcp vdda vssa vddd up upb dn dnb cpen i3 i2 i1 i0 iref_cp_cp icp cp
rw_icp_50u icp icp_f 25
cw_icp_50u icp vssa 10f
xlpf vdda vssa icp_f vctrl preset vmid lpf

* output buffer into the clock tree
xbuf vdda vssa vb_buf ro_p_b ro_n_b outp outn outbuf
.ends powcal_core
