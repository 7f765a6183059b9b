* sscp_behav: behavioural sub-sampling pump, the ports of sscp

.subckt sscp_behav VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX
+ params: gcp=130u ipk=40u ven=10m

* compensator summing nodes: zero-volt probes into a copy of VCTRL
Vupx UPX UXH 0
Eupx UXH VSS VCTRL VSS 1
Vdnx DNX DXH 0
Ednx DXH VSS VCTRL VSS 1

Bcp VSS VCTRL I =
+   0.5*(1 + tanh((V(UPEN,VSS) - 0.5*V(VDD,VSS))/{ven}))
+   * (0.5*{ipk} + 0.5*max(-{ipk}, min({ipk}, {gcp}*V(VREF,VSAM))) + I(Vupx))
+ - 0.5*(1 + tanh((V(DNEN,VSS) - 0.5*V(VDD,VSS))/{ven}))
+   * (0.5*{ipk} - 0.5*max(-{ipk}, min({ipk}, {gcp}*V(VREF,VSAM))) - I(Vdnx))

Rnb NB VSS 1e12   ; keeps NB defined if the parent leaves it open
Rpb PB VDD 1e12   ; likewise PB
.ends sscp_behav
