cp_sweep: pump source and sink current against the output voltage, mismatch, leakage, delay, power
* Give code=N (4..8 in use; the datasheet's tables use code=8). iref: 48 uA from a bench source on its
* own supply (the bias cell's output). up/upb and dn/dnb come from 1.2 V pulse sources with 30 ps
* edges behind 100 ohm, the detector's drive; en and i[3:0] are static. out is held by vo, which steps
* through 0.4, 0.5, 0.6, 0.75, 0.9, 1.0, 1.1 V (the lock range), one 60 ns segment each: up 5-25 ns,
* dn 27-47 ns, idle to 60 ns. Iup, Idn: averages over the last 5 ns of each pulse; delay: from the
* input's 50 % point to 50 % of the output current (0.75 V segment). Leakage into out: operating
* points with up = dn = 0 at 0.4, 0.75, 1.1 V (idle, en = 1), then with en = 0 (disabled).
vsa vdda 0 {vdd}
vsd vddd 0 {vdig}
vrs vref 0 {vdd}
iref_b vref iref 48u
vo out 0 pwl(0 0.4 60n 0.4 60.1n 0.5 120n 0.5 120.1n 0.6 180n 0.6 180.1n 0.75 240n 0.75 240.1n 0.9
+ 300n 0.9 300.1n 1.0 360n 1.0 360.1n 1.1 420n 1.1)
* code bits (1.2 V logic)
vi3 i3 0 {vdig*floor(code/8)}
vi2 i2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vi1 i1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vi0 i0 0 {vdig*(code-2*floor(code/2))}
ven en_s 0 {vdig}
ren en_s en 100
* detector drive: complementary pulses, 30 ps edges, behind 100 ohm
vup up_s 0 pulse(0 {vdig} 5n 30p 30p 20n 60n)
vupb upb_s 0 pulse({vdig} 0 5n 30p 30p 20n 60n)
vdn dn_s 0 pulse(0 {vdig} 27n 30p 30p 20n 60n)
vdnb dnb_s 0 pulse({vdig} 0 27n 30p 30p 20n 60n)
rup up_s up 100
rupb upb_s upb 100
rdn dn_s dn 100
rdnb dnb_s dnb 100
xdut vdda 0 vddd up upb dn dnb en i3 i2 i1 i0 iref out cp
.option method=trap
.tran 5p 420n
.control
run
let vlist = vector(7)
let vlist[0] = 0.4
let vlist[1] = 0.5
let vlist[2] = 0.6
let vlist[3] = 0.75
let vlist[4] = 0.9
let vlist[5] = 1.0
let vlist[6] = 1.1
foreach k 0 1 2 3 4 5 6
  let t0 = $k*60e-9
  let a1 = t0+20e-9
  let a2 = t0+25e-9
  let b1 = t0+42e-9
  let b2 = t0+47e-9
  let c1 = t0+55e-9
  let c2 = t0+60e-9
  meas tran iup_$k avg i(vo) from=$&a1 to=$&a2
  meas tran idn_$k avg i(vo) from=$&b1 to=$&b2
end
meas tran isa avg i(vsa) from=180n to=240n
meas tran isd avg i(vsd) from=180n to=240n
let hu = 0.5*iup_3
let hd = 0.5*idn_3
meas tran tu_in when v(up)=0.6 rise=1 from=180n to=240n
meas tran tu_out when i(vo)=hu rise=1 from=180n to=240n
meas tran tuf_in when v(up)=0.6 fall=1 from=180n to=240n
meas tran tuf_out when i(vo)=hu fall=1 from=180n to=240n
meas tran td_in when v(dn)=0.6 rise=1 from=180n to=240n
meas tran td_out when i(vo)=hd fall=1 from=200n to=240n
meas tran tdf_in when v(dn)=0.6 fall=1 from=180n to=240n
meas tran tdf_out when i(vo)=hd rise=1 from=200n to=240n
let iu75 = iup_3*1e6
let id75 = -idn_3*1e6
let mism = 0
let devu = 0
let devd = 0
foreach k 0 1 2 3 4 5 6
  let vv = vlist[$k]
  let iu = iup_$k*1e6
  let idd = -idn_$k*1e6
  let mm = 200*(iu-idd)/(iu+idd)
  echo "vout = $&vv iup_ua = $&iu idn_ua = $&idd mismatch_pct = $&mm"
  if abs(mm) > mism
    let mism = abs(mm)
  end
  if abs(100*(iu/iu75-1)) > devu
    let devu = abs(100*(iu/iu75-1))
  end
  if abs(100*(idd/id75-1)) > devd
    let devd = abs(100*(idd/id75-1))
  end
end
let dup_on = (tu_out-tu_in)*1e12
let ddn_on = (td_out-td_in)*1e12
let dup_off = (tuf_out-tuf_in)*1e12
let ddn_off = (tdf_out-tdf_in)*1e12
let pw = (-isa*v(vdda)[0] - isd*v(vddd)[0])*1e3
let iref_mw = 48e-6*v(vdda)[0]*1e3
echo "iup_075_ua = $&iu75"
echo "idn_075_ua = $&id75"
echo "mismatch_max_pct = $&mism"
echo "iup_dev_max_pct = $&devu"
echo "idn_dev_max_pct = $&devd"
echo "delay_up_on_ps = $&dup_on"
echo "delay_dn_on_ps = $&ddn_on"
echo "delay_up_off_ps = $&dup_off"
echo "delay_dn_off_ps = $&ddn_off"
echo "power_pattern_mw = $&pw"
echo "iref_power_mw = $&iref_mw"
wrdata cp_sweep_tran.txt v(out) v(up) v(dn) i(vo) v(xdut.vd) v(xdut.vbp) v(xdut.vrep)
* leakage: operating points with up = dn = 0 (the pulse sources' initial value) at the ends of the range
alter vo pwl = [ 0 0.4 1 0.4 ]
op
let lk1 = abs(i(vo))*1e9
echo "leak_idle_040_na = $&lk1"
alter vo pwl = [ 0 0.75 1 0.75 ]
op
let lk2 = abs(i(vo))*1e9
echo "leak_idle_075_na = $&lk2"
let pidle = (-i(vsa)*v(vdda) - i(vsd)*v(vddd))*1e3
echo "power_idle_mw = $&pidle"
alter vo pwl = [ 0 1.1 1 1.1 ]
op
let lk3 = abs(i(vo))*1e9
echo "leak_idle_110_na = $&lk3"
alter ven dc = 0
op
let lkoff = abs(i(vo))*1e9
echo "leak_disabled_110_na = $&lkoff"
alter vo pwl = [ 0 0.4 1 0.4 ]
op
let lkoff2 = abs(i(vo))*1e9
echo "leak_disabled_040_na = $&lkoff2"
.endc
.end
