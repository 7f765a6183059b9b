* refbuf_behav: behavioural reference buffer, the ports of refbuf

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
