* vco_behav: behavioural stand-in for the ring oscillator `vco`, same ports.
* Ports: VDD VSS VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI. Band code = B0 + 2 B1 + ... + 32 B5,
* code 0 fastest (as in vco.sp).
*
* Equations (f in Hz, phase in cycles):
*   f_band = fc * rband^(codec - code)             constant-ratio band bank
*   f      = f_band * (1 + kfrac * (VCTRL - vc0))  kfrac = kvco / fc: the same fractional
*                                                  tuning in every band
*   phase  = fcar * time + TH,  dTH/dt = f - fcar  the integrator holds the excess phase only
*   SMP    = vdd/2 * (1 + tanh(a * sin(2 pi phase))), a = smp_slope / (vdd/2 * 2 pi f):
*            a ring-like wave whose slope through vdd/2 is smp_slope at every frequency
*   DVI, OBI: the same phase with a steep tanh (full-swing square waves), other ring taps
*
* The integrator is a 1 F capacitor fed by a current in Hz, so its voltage is in cycles. It
* integrates f - fcar rather than f: over a 300 ns run the whole phase reaches ~2300 cycles,
* and ngspice's relative tolerance on a node that large would be worth a large fraction of a
* picosecond; the excess phase stays near zero when fcar is the expected output frequency.
* fcar only sets the numerics: the phase is the integral of f for any value of it.
* The supply levels are read from VDD and VSS, so the fixture follows the corner's vdd.
* Internal nodes (F, TH) are model state, not wires: they carry no wire load.

.subckt vco_behav VDD VSS VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI
+ params: fc=7.75e9 codec=15 rband=1.024 kvco=2e9 vc0=0.35 smp_slope=20e9
+ fcar=7.75e9 asq=10 ph_dvi=0.3333 ph_obi=0.6667
* fc, codec: band codec runs at fc (7.75 GHz) with VCTRL = vc0; rband 1.024 a code gives
* 11.0 GHz at code 0 and 2.5 GHz at code 63 (the plan's 2.4-11.5 GHz span with tuning).
* kvco: K_vco at fc (2 GHz/V). smp_slope: SMP's slope through vdd/2 (20 mV/ps).
* asq: steepness of DVI and OBI (about 3 ps edges at 7.75 GHz).

* band code from the six bits, thresholds at mid-supply
Bcode CODE VSS V = u(V(B0,VSS) - 0.5*V(VDD,VSS)) + 2*u(V(B1,VSS) - 0.5*V(VDD,VSS))
+ + 4*u(V(B2,VSS) - 0.5*V(VDD,VSS)) + 8*u(V(B3,VSS) - 0.5*V(VDD,VSS))
+ + 16*u(V(B4,VSS) - 0.5*V(VDD,VSS)) + 32*u(V(B5,VSS) - 0.5*V(VDD,VSS))

* instantaneous frequency, in GHz as a voltage (probe-able)
Bf F VSS V = 1e-9*{fc}*exp(({codec} - V(CODE,VSS))*ln({rband}))
+ * (1 + {kvco/fc}*(V(VCTRL,VSS) - {vc0}))

* excess-phase integrator: current (f - fcar) in Hz into 1 F gives cycles. The current is
* off at the operating point (time = 0), so TH starts at zero with no .ic.
Bph VSS TH I = (time > 0 ? 1e9*V(F,VSS) - {fcar} : 0)
Cph TH VSS 1
Rph TH VSS 1e12   ; DC path only: 1e12 s time constant, no effect on the phase

* outputs: phase = fcar*time + TH
Bsmp SMP VSS V = 0.5*V(VDD,VSS)*(1 + tanh({smp_slope}/(0.5*V(VDD,VSS)*2*pi*1e9*V(F,VSS))
+ * sin(2*pi*({fcar}*time + V(TH,VSS)))))
Bdvi DVI VSS V = 0.5*V(VDD,VSS)*(1 + tanh({asq}*sin(2*pi*({fcar}*time + V(TH,VSS) + {ph_dvi}))))
Bobi OBI VSS V = 0.5*V(VDD,VSS)*(1 + tanh({asq}*sin(2*pi*({fcar}*time + V(TH,VSS) + {ph_obi}))))
.ends vco_behav
