* sscpcomp: compensator branches of the sub-sampling pump
.subckt sscpcomp VDD VSS VCTRL NB PB UPX DNX
* ---- half-scale replica of the enabled pump, output XR held at VCTRL ----
Nsr URP PB VDD VDD pmos_lvt L=2u nfin=152 ; half of Nsrc, same L: same knee at the same Vsd
Nror XR VREFR URP VDD pmos_lvt L=40n nfin=192 ; half of Nupo at its density: URP tracks UPX
Ndor XR VREFR DRP VSS nmos_lvt L=40n nfin=144 ; half of Ndno at its density: DRP tracks DNX
Nsnr DRP NB VSS VSS nmos_lvt L=2u nfin=160 ; half of Nsnk, same L
Ncdr DRP CB VSS VSS nmos_lvt L=1u nfin=4 ; half of Ncdm: the replica's down side carries the down compensator too
Ncr URP G VDD VDD pmos_lvt L=1u nfin=48 ; servo device: sized for the slow corner's top-end deficit
Ncm UPX G VDD VDD pmos_lvt L=1u nfin=96 ; 2x Ncr (the replica is half scale): the correction into UPX
* replica's cascode gates at vdd/2 (VREF is not a port here)
Rr1 VDD VREFR {100k*rscale}
Rr2 VREFR VSS {100k*rscale}
Cr VREFR VSS {0.5p*cscale}
* ---- OTA: XR against VCTRL, output G (XR low -> G falls -> more up current) ----
Nfa SA VCTRL VSS VDD pmos_lvt L=100n nfin=96 ; level shift of VCTRL, wide and lightly biased: the pair keeps its tail at 0.20 V and does not clip at 0.50 V
Nfb SA PB VDD VDD pmos_lvt L=1u nfin=3 ; follower current 0.75 uA
Nfc SB XR VSS VDD pmos_lvt L=100n nfin=96 ; level shift of XR, matched to Nfa
Nfd SB PB VDD VDD pmos_lvt L=1u nfin=3 ; matched to Nfb
No1 G SA OT VSS nmos_lvt L=1u nfin=16 ; VCTRL input, output side; 320 fin-lengths for matching
No2 OD SB OT VSS nmos_lvt L=1u nfin=16 ; XR input, diode side; matched to No1
No3 OD OD VDD VDD pmos_lvt L=1u nfin=16 ; mirror load, diode
No4 G OD VDD VDD pmos_lvt L=1u nfin=16 ; mirror load, output
No5 OT NB VSS VSS nmos_lvt L=1u nfin=8 ; tail 2 uA
* dominant pole on G: XR is a cascoded high-impedance node, and 1 pF keeps the servo from ringing at fast
Cg G VDD {1p*cscale}
* ---- down compensator ----
Ncdp CB VCTRL VDD VDD pmos_lvt L=2u nfin=1 ; long and narrow: grows as VCTRL falls
Ncdd CB CB VSS VSS nmos_lvt L=1u nfin=8 ; mirror input
Ncdm DNX CB VSS VSS nmos_lvt L=1u nfin=8 ; 1:1 into DNX
Cw_CB CB VSS {0.15f*wireload*cscale}
Cw_URP URP VSS {0.15f*wireload*cscale}
Cw_DRP DRP VSS {0.15f*wireload*cscale}
Cw_XR XR VSS {0.15f*wireload*cscale}
Cw_G G VSS {0.15f*wireload*cscale}
Cw_OT OT VSS {0.15f*wireload*cscale}
Cw_OD OD VSS {0.15f*wireload*cscale}
Cw_SA SA VSS {0.15f*wireload*cscale}
Cw_SB SB VSS {0.15f*wireload*cscale}
Cw_VREFR VREFR VSS {0.15f*wireload*cscale}
.ends sscpcomp
