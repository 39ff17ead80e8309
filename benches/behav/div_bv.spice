* div_bv: behavioural view of the divider chain (div2, div2, cml2cmos, tspc_div) reading the ring's phase.
* Not part of the IP: it stands in for the dividers in the behavioural loop only. fb rises when the
* ring's phase passes a multiple of n, delayed by `delay` (the chain's measured clock-to-output delay).
.subckt div_bv vddd vssd ph fb n=32 delay=300p f=3.2e9 sharp=40
Bfb fb vssd V = v(vddd)/2*(1 + tanh({sharp}*sin(2*pi*(v(ph) - {delay}*{f})/{n} - pi/2)))
.ends div_bv
