* sscp_behav: behavioural stand-in for the sub-sampling charge pump, same ports.
* Ports: VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX.
*
* Equations (currents into VCTRL):
*   y     = clamp(gcp * (VREF - VSAM), -ipk, +ipk)   steering by the held sample
*   i_up  = eu * (ipk/2 + y/2 + i_upx)               up source, 0..ipk, steered
*   i_dn  = ed * (ipk/2 - y/2 + i_dnx)               down sink, 0..ipk, steered
*   I(VCTRL) = i_up - i_dn  = y while both are enabled (plus the compensator's share)
*   eu = (1 + tanh((V(UPEN) - vdd/2) / ven)) / 2, ed likewise from DNEN
* Sign: the held sample above VREF (the oscillator's rising edge came early) draws current
* out of VCTRL and slows an oscillator whose frequency rises with VCTRL: negative feedback
* when the sampling edge sits on SMP's rising slope. Default gcp 130 uA/V, ipk 40 uA.
*
* UPX and DNX are the summing nodes of the up and down paths. Each is held at V(VCTRL)
* (it sits one switch away from VCTRL in the transistor pump); current that a compensator
* drives into UPX joins the up current while UPEN is high, current that it draws out of DNX
* joins the down current while DNEN is high. NB and PB take no current here.

.subckt sscp_behav VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX
+ params: gcp=130u ipk=40u ven=10m
* gcp: steering transconductance (K_pd = K_sam gcp tau_p / T_ref = 4 uA/rad at the plan's
* values). ipk: each path's full current, so the net saturates at +-ipk.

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
