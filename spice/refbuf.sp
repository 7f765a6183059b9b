* refbuf: reference buffer, sampler clocks, pump pulse and REFD
.subckt refbuf VDD VSS REF_IN SSEN CKS CKSB PULSE REFD
* --- input: small gates for the 1 kOhm source
Nin_p  RB REF_IN VDD VDD pmos_lvt L=20n nfin=3 ; small input capacitance behind Rsrc
Nin_n  RB REF_IN VSS VSS nmos_lvt L=20n nfin=3 ; as above
Nx_p   X RB VDD VDD pmos_lvt L=20n nfin=14 ; fan-out ~2 into the split and the delay line
Nx_n   X RB VSS VSS nmos_lvt L=20n nfin=14 ; as above
* --- split: A = X, B = not X
Ntg_n  X VDD A VSS nmos_lvt L=20n nfin=12 ; pass gate: same delay into AB as the inverter B
Ntg_p  X VSS A VDD pmos_lvt L=20n nfin=12 ; as above
Nb_p   B X VDD VDD pmos_lvt L=20n nfin=12 ; inverter twin of the pass gate
Nb_n   B X VSS VSS nmos_lvt L=20n nfin=12 ; as above
* --- pre-drivers: AB = not REF, BB = REF
Npa_p  AB A VDD VDD pmos_lvt L=20n nfin=4 m=16 ; fan-out ~3 into the CKSB driver
Npa_n  AB A VSS VSS nmos_lvt L=20n nfin=4 m=16 ; as above
Npb_p  BB B VDD VDD pmos_lvt L=20n nfin=4 m=16 ; fan-out ~3 into the CKS driver
Npb_n  BB B VSS VSS nmos_lvt L=20n nfin=4 m=16 ; as above
* --- sampler gate drivers
Nds_p  CKS BB VDD VDD pmos_lvt L=20n nfin=4 m=24 ; sets CKS's edge under 5 ps at slow; CKS falls on REF's rise
Nds_n  CKS BB VSS VSS nmos_lvt L=20n nfin=4 m=24 ; as above
Ndb_p  CKSB AB VDD VDD pmos_lvt L=20n nfin=4 m=24 ; CKSB rises a few ps before CKS falls (pmos opens first)
Ndb_n  CKSB AB VSS VSS nmos_lvt L=20n nfin=4 m=24 ; as above
* --- REFD from AB
Nrd_p  REFD AB VDD VDD pmos_lvt L=20n nfin=4 ; TSPC clock and 1 fF of route
Nrd_n  REFD AB VSS VSS nmos_lvt L=20n nfin=4 ; as above
* --- pulse-width delay line
Nl1_p  D1 X VDD VDD pmos_lvt L=320n nfin=1 ; three 320 nm stages set tau_p
Nl1_n  D1 X VSS VSS nmos_lvt L=320n nfin=1 ; as above
Nl2_p  D2 D1 VDD VDD pmos_lvt L=320n nfin=1 ; as above
Nl2_n  D2 D1 VSS VSS nmos_lvt L=320n nfin=1 ; as above
Nl3_p  D3 D2 VDD VDD pmos_lvt L=320n nfin=1 ; as above
Nl3_n  D3 D2 VSS VSS nmos_lvt L=320n nfin=1 ; as above
Ns1_p  D4 D3 VDD VDD pmos_lvt L=20n nfin=1 ; squares the slow edge
Ns1_n  D4 D3 VSS VSS nmos_lvt L=20n nfin=1 ; as above
Ns2_p  DLB D4 VDD VDD pmos_lvt L=20n nfin=2 ; DLB = not REF, tau_p late
Ns2_n  DLB D4 VSS VSS nmos_lvt L=20n nfin=2 ; as above
* --- PULSE = CKSB and DLB and SSEN
Nna_p1 PN CKSB VDD VDD pmos_lvt L=20n nfin=2 ; NAND3 pull-ups in parallel
Nna_p2 PN DLB VDD VDD pmos_lvt L=20n nfin=2 ; as above
Nna_p3 PN SSEN VDD VDD pmos_lvt L=20n nfin=2 ; as above
Nna_n1 PN CKSB NA1 VSS nmos_lvt L=20n nfin=4 ; series stack of three: twice the fins
Nna_n2 NA1 DLB NA2 VSS nmos_lvt L=20n nfin=4 ; as above
Nna_n3 NA2 SSEN VSS VSS nmos_lvt L=20n nfin=4 ; as above
Npu_p  PULSE PN VDD VDD pmos_lvt L=20n nfin=4 ; drives UPEN and DNEN (~1 fF + 1 fF route)
Npu_n  PULSE PN VSS VSS nmos_lvt L=20n nfin=4 ; as above
* --- wire load
Cw_rb   RB   VSS {0.15f*wireload*cscale}
Cw_x    X    VSS {0.15f*wireload*cscale}
Cw_a    A    VSS {0.15f*wireload*cscale}
Cw_b    B    VSS {0.15f*wireload*cscale}
Cw_ab   AB   VSS {0.15f*wireload*cscale}
Cw_bb   BB   VSS {0.15f*wireload*cscale}
Cw_d1   D1   VSS {0.15f*wireload*cscale}
Cw_d2   D2   VSS {0.15f*wireload*cscale}
Cw_d3   D3   VSS {0.15f*wireload*cscale}
Cw_d4   D4   VSS {0.15f*wireload*cscale}
Cw_dlb  DLB  VSS {0.15f*wireload*cscale}
Cw_pn   PN   VSS {0.15f*wireload*cscale}
Cw_na1  NA1  VSS {0.15f*wireload*cscale}
Cw_na2  NA2  VSS {0.15f*wireload*cscale}
.ends refbuf
