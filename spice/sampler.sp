* sampler: transmission-gate sampler of autssp, with half-size dummies and hold capacitor.
* Tracks VIN (the oscillator's buffered node) while CKS is high; holds on CKS falling /
* CKSB rising (REF_IN's rising edge). VSAM drives the pump's steering gates.
* Dummies: half-size, source and drain on VSAM, gates on the opposite clock: each absorbs
* the half of its switch's channel charge that goes to VSAM, so the pedestal cancels to
* first order; n and p switches also cancel each other's clock feed-through.
.subckt sampler VDD VSS VIN CKS CKSB VSAM
Nsw_n  VIN CKS VSAM VSS nmos_lvt L=20n nfin=96 ; Ron||: 125 Ohm at slow mid-rail: Ron*C_h 0.43 ps
Nsw_p  VIN CKSB VSAM VDD pmos_lvt L=20n nfin=96 ; pair with the nmos: flat Ron near vdd/2
Ndm_n  VSAM CKSB VSAM VSS nmos_lvt L=20n nfin=48 ; half-size dummy of Nsw_n
Ndm_p  VSAM CKS VSAM VDD pmos_lvt L=20n nfin=48 ; half-size dummy of Nsw_p
Ch     VSAM VSS {3f*cscale} ; hold capacitor: kT/C 1.2 mV, 0.06 ps at 20 mV/ps
.ends sampler
