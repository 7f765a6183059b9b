* autssp behavioural closed loop at N = 31

* ---- corner and loop values, tt ----
.param vdd=0.7 rscale=1 cscale=1 wireload=1
.param fref=250e6 ndiv=31 fout={ndiv*fref}
* oscillator: band 15 runs at fc with VCTRL = vc0; K_vco at fc
.param fc=7.75e9 codec=15 vc0=0.35 kvco=2e9 smp_slope=20e9
* sampler, pump, pulse: K_sam = S/(2 pi f) = 0.41 V/rad, K_pd = K_sam gcp taup/T_ref
.param ron=100 ch=3f gcp=130u ipk=40u taup=300p
* filter: f_c = K_pd R1 K_vco C1/(C1+C2) = 9.9 MHz, zero 2.45 MHz, pole 51 MHz
.param r1=1.3k c1=50p c2=2.5p
* reference: 0..vdd, 30 ps edges 10-90% (37.5 ps 0-100%), 1 kOhm source, 5 fF of route
.param rsrc=1k croute=5f tr_ref=37.5p
* start: VCTRL at the lock value; the sampling edge dphi late on SMP's rising crossing
.param vc_lock={vc0 + (fout/fc - 1)*fc/kvco} dphi=20p
* the sampling edge is the reference's vdd/2 crossing: half a ramp plus the source RC
.param td_ref={16/fout + dphi - 0.5*tr_ref - rsrc*croute}
* 0.25 ps maximum step
.param tstop=300n tmax=0.25p

.include refbuf_behav.sp
.include sampler_behav.sp
.include sscp_behav.sp
.include lpf_behav.sp
.include vco_behav.sp
.include mmd_behav.sp

* ---- supplies, references, controls ----
Vdd VDD 0 {vdd}
Vref VREF 0 {0.5*vdd}          ; pump reference, vdd/2 (from the bias block)
Vmid VMID 0 {vc_lock}          ; precharge level (unused: HOLD low)
Vnb NB 0 0.3                   ; bias gates: the behavioural pump takes no bias
Vpb PB 0 0.4
Vhold HOLD 0 0                 ; precharge off
Vholdb HOLDB 0 {vdd}
Vss SSEN 0 {vdd}               ; sampler loop on
* band 15 = 001111, N = 31 = P 1111
Vb0 B0 0 {vdd}
Vb1 B1 0 {vdd}
Vb2 B2 0 {vdd}
Vb3 B3 0 {vdd}
Vb4 B4 0 0
Vb5 B5 0 0
Vp0 P0 0 {vdd}
Vp1 P1 0 {vdd}
Vp2 P2 0 {vdd}
Vp3 P3 0 {vdd}

* reference through its source impedance and route
Vrs REFS 0 PULSE(0 {vdd} {td_ref} {tr_ref} {tr_ref} {0.5/fref - tr_ref} {1/fref})
Rsrc REFS REF_IN {rsrc}
Croute REF_IN 0 {croute}

* ---- the loop ----
Xref VDD 0 REF_IN SSEN CKS CKSB PULSE REFD refbuf_behav taup={taup}
Xsam VDD 0 SMP CKS CKSB VSAM sampler_behav ron={ron} ch={ch}
Xcp  VDD 0 VSAM VREF PULSE PULSE VCTRL NB PB UPX DNX sscp_behav gcp={gcp} ipk={ipk}
Xlpf VDD 0 VCTRL VMID HOLD HOLDB lpf_behav r1={r1} c1={c1} c2={c2}
Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco_behav fc={fc} codec={codec} vc0={vc0}
+ kvco={kvco} smp_slope={smp_slope} fcar={fout}
Xmmd VDD 0 DVI P0 P1 P2 P3 DIV mmd_behav
* route between blocks, 1 fF a net, as in the core
Cw_cks   CKS   0 {1f*wireload*cscale}
Cw_cksb  CKSB  0 {1f*wireload*cscale}
Cw_vsam  VSAM  0 {1f*wireload*cscale}
Cw_pulse PULSE 0 {1f*wireload*cscale}
Cw_smp   SMP   0 {1f*wireload*cscale}
Cw_dvi   DVI   0 {1f*wireload*cscale}
Cw_vctrl VCTRL 0 {1f*wireload*cscale}

.ic v(VCTRL)={vc_lock} v(xlpf.NZ)={vc_lock}
* Tight tolerances, because VCTRL must hold to about 10 uV and the phase integrator to
* about 1e-5 cycles.
.options method=trap reltol=1e-5 abstol=1e-14 vntol=1e-9 chgtol=1e-20
.tran 0.1p {tstop} 0 {tmax}

.control
set num_threads=1
run
* 12 digits: steps at XSPICE events are shorter than 8 digits resolve
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(cks) v(smp) v(vctrl) v(vsam) v(pulse) v(div)
echo autssp_run_complete
.endc
.end
