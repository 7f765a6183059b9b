* lpf_behav: behavioural loop filter, the ports of lpf

.subckt lpf_behav VDD VSS VCTRL VMID HOLD HOLDB
+ params: r1=1.3k c1=50p c2=2.5p rhold=500 vsw=50m ileak=0
R1 VCTRL NZ {r1*rscale}   ; series resistor of the zero
C1 NZ VSS {c1*cscale}     ; integrating capacitor
C2 VCTRL VSS {c2*cscale}  ; ripple capacitor, c1/20
Cw_nz NZ VSS {0.15f*wireload*cscale}
Bhold VMID VCTRL I = V(VMID,VCTRL)/{rhold} * 0.5*(1 + tanh(V(HOLD,HOLDB)/{vsw}))
Bleak VCTRL VSS I = {ileak}
.ends lpf_behav
