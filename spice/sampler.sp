* sampler: transmission-gate sampler of autssp, with a half-size dummy and the hold capacitor.
* Tracks VIN (the oscillator's buffered node) while CKS is high; holds on CKS falling /
* CKSB rising (REF_IN's rising edge). VSAM drives the pump's steering gates.
* Order of the hold edges (set by refbuf): CKSB rises first, so the pmos switch opens while
* the nmos still tracks and its charge goes back to VIN; CKS then falls and the nmos alone
* defines the sample. The nmos's released charge and CKS's feed-through are cancelled by a
* half-size nmos dummy whose gate (CKD) is CKS inverted here, so it rises only after the
* nmos has opened: the cancellation does not hang on a sub-picosecond skew between CKS and
* CKSB. (A pmos dummy on CKS would add CKS's feed-through instead of cancelling it.)
.subckt sampler VDD VSS VIN CKS CKSB VSAM
Nsw_n  VIN CKS VSAM VSS nmos_lvt L=20n nfin=96 ; with Nsw_p: Ron 119 Ohm at slow mid-rail, Ron*C_h 0.41 ps
Nsw_p  VIN CKSB VSAM VDD pmos_lvt L=20n nfin=96 ; pair with the nmos: flat Ron near vdd/2 in track
Nck_p  CKD CKS VDD VDD pmos_lvt L=20n nfin=4 m=3 ; local dummy clock, ~4 ps edge into 3.4 fF
Nck_n  CKD CKS VSS VSS nmos_lvt L=20n nfin=4 m=3 ; as above
Ndm_n  VSAM CKD VDM VSS nmos_lvt L=20n nfin=48 ; half-size dummy of Nsw_n: takes back its charge
* The dummy's source reaches VSAM through its own strap. With drain and source on one
* net the kit's model left the loop's operating point singular (VSAM and CKD at 0 V,
* tracking a low SMP). The strap's 5 Ohm settles it within femtoseconds.
Rdm    VDM VSAM 5 ; strap from the dummy's source to VSAM
Ch     VSAM VSS {3f*cscale} ; hold capacitor: kT/C 1.2 mV rms, 0.05 ps at 25 mV/ps
Cw_ckd CKD VSS {0.15f*wireload*cscale}
.ends sampler
