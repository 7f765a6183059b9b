* vco_behav: behavioural oscillator, the ports of vco

.subckt vco_behav VDD VSS VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI
+ params: fc=7.75e9 codec=15 rband=1.024 kvco=2e9 vc0=0.35 smp_slope=20e9
+ fcar=7.75e9 asq=10 ph_dvi=0.3333 ph_obi=0.6667

* band code from the six bits, thresholds at mid-supply
Bcode CODE VSS V = u(V(B0,VSS) - 0.5*V(VDD,VSS)) + 2*u(V(B1,VSS) - 0.5*V(VDD,VSS))
+ + 4*u(V(B2,VSS) - 0.5*V(VDD,VSS)) + 8*u(V(B3,VSS) - 0.5*V(VDD,VSS))
+ + 16*u(V(B4,VSS) - 0.5*V(VDD,VSS)) + 32*u(V(B5,VSS) - 0.5*V(VDD,VSS))

* instantaneous frequency, in GHz as a voltage (probe-able)
Bf F VSS V = 1e-9*{fc}*exp(({codec} - V(CODE,VSS))*ln({rband}))
+ * (1 + {kvco/fc}*(V(VCTRL,VSS) - {vc0}))

* excess-phase integrator, off at the operating point
Bph VSS TH I = (time > 0 ? 1e9*V(F,VSS) - {fcar} : 0)
Cph TH VSS 1
Rph TH VSS 1e12   ; DC path only: 1e12 s time constant, no effect on the phase

* outputs
Bsmp SMP VSS V = 0.5*V(VDD,VSS)*(1 + tanh({smp_slope}/(0.5*V(VDD,VSS)*2*pi*1e9*V(F,VSS))
+ * sin(2*pi*({fcar}*time + V(TH,VSS)))))
Bdvi DVI VSS V = 0.5*V(VDD,VSS)*(1 + tanh({asq}*sin(2*pi*({fcar}*time + V(TH,VSS) + {ph_dvi}))))
Bobi OBI VSS V = 0.5*V(VDD,VSS)*(1 + tanh({asq}*sin(2*pi*({fcar}*time + V(TH,VSS) + {ph_obi}))))
.ends vco_behav
