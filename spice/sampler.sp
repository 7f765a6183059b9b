* sampler: transmission-gate sampler with a half-size dummy
.subckt sampler VDD VSS VIN CKS CKSB VSAM
Nsw_n  VIN CKS VSAM VSS nmos_lvt L=20n nfin=96 ; with Nsw_p: sets Ron C_h under 0.5 ps at slow
Nsw_p  VIN CKSB VSAM VDD pmos_lvt L=20n nfin=96 ; pair with the nmos: flat Ron near vdd/2 in track
Nck_p  CKD CKS VDD VDD pmos_lvt L=20n nfin=4 m=3 ; local dummy clock
Nck_n  CKD CKS VSS VSS nmos_lvt L=20n nfin=4 m=3 ; as above
Ndm_n  VSAM CKD VDM VSS nmos_lvt L=20n nfin=48 ; half-size dummy of Nsw_n: takes back its charge
* The dummy's source reaches VSAM through a strap, because drain and source on one net
* leave the operating point singular.
Rdm    VDM VSAM 5 ; strap from the dummy's source to VSAM
Ch     VSAM VSS {3f*cscale} ; hold capacitor: sets kT/C and the tracking lag
Cw_ckd CKD VSS {0.15f*wireload*cscale}
.ends sampler
