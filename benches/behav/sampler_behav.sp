* sampler_behav: behavioural sampler, the ports of sampler

.subckt sampler_behav VDD VSS VIN CKS CKSB VSAM params: ron=100 ch=3f vsw=50m
Bsw VIN VSAM I = V(VIN,VSAM)/{ron} * 0.5*(1 + tanh(V(CKS,CKSB)/{vsw}))
Ch VSAM VSS {ch*cscale}   ; hold capacitor, ideal with the corner's spread
Rdc VSAM VSS 1e15          ; DC path for the operating point only: 0.35 fA
.ends sampler_behav
