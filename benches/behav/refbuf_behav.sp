* refbuf_behav: behavioural stand-in for the reference buffer `refbuf`, same ports.
* Ports: VDD VSS REF_IN SSEN CKS CKSB PULSE REFD.
*   CKS   = not(REF_IN), sharp: vdd/2 * (1 - tanh((V(REF_IN) - vdd/2) / vsh)); the sampler
*           tracks while CKS is high and holds from REF_IN's rising crossing of vdd/2
*   CKSB  = REF_IN, sharp (the complement)
*   REFD  = REF_IN, sharp (clock for the logic and the PFD)
*   PULSE = REF_IN and not(REF_IN delayed by taup) and SSEN: a pulse of taup that starts at
*           REF_IN's rising edge, i.e. as the hold begins (pump enable)
* vsh 15 mV turns a 30 ps (10-90%) reference edge into a CKS edge of about 2 ps (plan:
* <= 5 ps at the sampler's gates). The pulse is made by XSPICE gates with explicit delays
* (the defaults are 1 ns); its bridges switch at vdd/2 of the global vdd and drive 0..vdd
* against ground with 5 ps edges.

.subckt refbuf_behav VDD VSS REF_IN SSEN CKS CKSB PULSE REFD params: vsh=15m taup=300p
.model rb_in  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model rb_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5p t_fall=5p)
.model rb_dly d_inverter(rise_delay=1p fall_delay={taup})
.model rb_and d_and(rise_delay=1p fall_delay=1p)

Bcks  CKS  VSS V = 0.5*V(VDD,VSS)*(1 - tanh((V(REF_IN,VSS) - 0.5*V(VDD,VSS))/{vsh}))
Bcksb CKSB VSS V = 0.5*V(VDD,VSS)*(1 + tanh((V(REF_IN,VSS) - 0.5*V(VDD,VSS))/{vsh}))
Brefd REFD VSS V = 0.5*V(VDD,VSS)*(1 + tanh((V(REF_IN,VSS) - 0.5*V(VDD,VSS))/{vsh}))

Ain  [REF_IN SSEN] [r ss] rb_in
* not(REF delayed): falls taup after REF rises, rises 1 ps after REF falls (no glitch)
Adly r rdn rb_dly
Apl  [r rdn ss] pl rb_and
Aout [pl] [PULSE] rb_out
.ends refbuf_behav
