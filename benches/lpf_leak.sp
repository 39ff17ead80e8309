lpf_leak: loop filter with preset low, current drawn from the held filter at vctrl = 0.4 and 1.1 V (run at slow, 125 C)
VDDA vdda 0 {vdd}
VSSA vssa 0 0
* vmid from its high-impedance source, as in lpf_preset
VMS vms 0 0.62
RMS vms vmid 50k
* preset low through 100 ohm
VPR prs 0 0
RPR prs preset 100
* the filter held at 0.4 V and at 1.1 V by a source on in (the pump's node); vctrl follows through R3
VHL inl 0 0.4
VHH inh 0 1.1
XLO vdda vssa inl vcl preset vmid lpf
XHI vdda vssa inh vch preset vmid lpf
.control
op
* positive: the switches and the dark driver pull charge out of the filter (the source supplies it)
let ilo = -i(VHL)*1e9
let ihi = -i(VHH)*1e9
let idd = -i(VDDA)*1e9
echo "lpf_leak_0v4_na = $&ilo"
echo "lpf_leak_1v1_na = $&ihi"
echo "lpf_off_supply_na = $&idd"
.endc
.end
