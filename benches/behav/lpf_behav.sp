* lpf_behav: behavioural stand-in for the loop filter, same ports.
* Ports: VDD VSS VCTRL VMID HOLD HOLDB.
* Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))), ideal R and C with
* the corner's spread. While HOLD is high (HOLDB low) a switch of rhold ties VCTRL to VMID
* (precharge); when it is off it passes ileak out of VCTRL (0 by default; the transistor
* T-switch is allowed 5 nA at slow).

.subckt lpf_behav VDD VSS VCTRL VMID HOLD HOLDB
+ params: r1=1.3k c1=50p c2=2.5p rhold=500 vsw=50m ileak=0
* r1, c1: zero at 2.45 MHz; c2 = c1/20: pole at 51 MHz (plan: f_c 10 MHz, 58 deg).
R1 VCTRL NZ {r1*rscale}   ; series resistor of the zero
C1 NZ VSS {c1*cscale}     ; integrating capacitor
C2 VCTRL VSS {c2*cscale}  ; ripple capacitor, c1/20
Cw_nz NZ VSS {0.15f*wireload*cscale}
Bhold VMID VCTRL I = V(VMID,VCTRL)/{rhold} * 0.5*(1 + tanh(V(HOLD,HOLDB)/{vsw}))
Bleak VCTRL VSS I = {ileak}
.ends lpf_behav
