* sampler_behav: behavioural stand-in for the transmission-gate sampler, same ports.
* Ports: VDD VSS VIN CKS CKSB VSAM.
* Tracks VIN through ron while CKS is high and CKSB low, holds on ch when CKS is low.
* The switch conductance is g = (1/ron) * (1 + tanh((V(CKS) - V(CKSB)) / vsw)) / 2: on when
* the gate pair is driven apart one way, off the other way, turning over within ~+-2 vsw.
* The current flows from VIN to VSAM (VIN carries the load, as a real switch does).
* Tracking lag ron*ch = 0.3 ps by default (plan: <= 0.5 ps at slow).

.subckt sampler_behav VDD VSS VIN CKS CKSB VSAM params: ron=100 ch=3f vsw=50m
* ron: on resistance of the gate pair. ch: hold capacitor, 3 fF (kT/C 0.05 ps of jitter).
Bsw VIN VSAM I = V(VIN,VSAM)/{ron} * 0.5*(1 + tanh(V(CKS,CKSB)/{vsw}))
Ch VSAM VSS {ch*cscale}   ; hold capacitor, ideal with the corner's spread
Rdc VSAM VSS 1e15          ; DC path for the operating point only: 0.35 fA
.ends sampler_behav
