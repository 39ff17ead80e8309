* ring_bv: behavioural view of the ring for one band, calibrated from benches/ring_tune.sp at the corner
* (model/ringfit.py writes the parameters). Not part of the IP: it stands in for the ring in the
* behavioural loop (benches/loop_behav.sp) only.
*
*   f(v) = f0 + kv dv + kvv dv^2 + kvvv dv^3, dv = v(vctrl) - vf0, clamped to [fmin, fmax]
*   the control input is cin (and rin for its leakage) to vssa
*   ph: the ring's phase in cycles (a 1 nF integrator charged by 1 nA per hertz), for behavioural dividers
*   outp/outn: CML levels, high vdda, swing `swing`, edges set by `sharp`
.subckt ring_bv vdda vssa vctrl outp outn ph
+ f0=3.2e9 vf0=0.75 kv=5e8 kvv=0 kvvv=0 fmin=1e9 fmax=5e9 cin=0.3p rin=1e12 swing=0.3 sharp=4
Cin vctrl vssa {cin}
Rin vctrl vssa {rin}
Bf vssa ph I = 1e-9*min(max({f0} + {kv}*(v(vctrl)-{vf0}) + {kvv}*(v(vctrl)-{vf0})^2 + {kvvv}*(v(vctrl)-{vf0})^3, {fmin}), {fmax})
Cph ph vssa 1n
Bp outp vssa V = v(vdda) - {swing}/2*(1 - tanh({sharp}*sin(2*pi*v(ph))))
Bn outn vssa V = v(vdda) - {swing}/2*(1 + tanh({sharp}*sin(2*pi*v(ph))))
.ends ring_bv
