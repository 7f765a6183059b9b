* sscpcomp: compensator branches of the sub-sampling pump (after Barpour et al., "A fully
* integrated fractional-N frequency synthesizer in 180 nm CMOS technology for the ISM
* frequency band", title in translation, sections 3-4), with the up branch measured on a
* replica instead of guessed from VCTRL.
* Ports: VDD VSS VCTRL NB PB UPX DNX
*
* Up compensator: a replica servo. The up source loses current once its output device
* leaves saturation near the top of the control range, by an amount that depends strongly
* on the corner (uncompensated, at VCTRL 0.5 V: 0.6 uA tt, 5 uA slow), and the down sink
* loses some at the bottom. A half-scale replica of the enabled pump (Nsr, Nror: the up
* path; Ndor, Nsnr and Ncdr: the down path with the down compensator) meets at XR. The OTA
* (followers Nfa/Nfc, pair No1/No2, mirror No3/No4, tail No5; gates only on VCTRL and XR:
* no DC current into VCTRL) drives G until XR = VCTRL, so Ncr supplies what the replica's
* up side lacks against its down side at the live control voltage; Ncm, 2x Ncr, adds twice
* that into UPX. sscp's up source is drawn 5% under the down sink, so the servo always
* acts: it adds the headroom loss at the top and gives back less where the down side
* loses at the bottom. G is a DC node (Cg), so the correction does not follow the pulsed
* UPX: it flows to VSS through the pump's off-path while UPEN is low and into VCTRL with
* the up current while UPEN is high.
* Down compensator: Ncdp, gate VCTRL, conducts more as VCTRL falls; the NMOS mirror
* Ncdd/Ncdm adds that current to the down summing node DNX.
.subckt sscpcomp VDD VSS VCTRL NB PB UPX DNX
* ---- half-scale replica of the enabled pump, output XR held at VCTRL ----
Nsr URP PB VDD VDD pmos_lvt L=2u nfin=152 ; half of Nsrc, same L: same knee at the same Vsd
Nror XR VREFR URP VDD pmos_lvt L=40n nfin=192 ; half of Nupo at its density: URP tracks UPX
Ndor XR VREFR DRP VSS nmos_lvt L=40n nfin=144 ; half of Ndno at its density: DRP tracks DNX
Nsnr DRP NB VSS VSS nmos_lvt L=2u nfin=160 ; half of Nsnk, same L
Ncdr DRP CB VSS VSS nmos_lvt L=1u nfin=4 ; half of Ncdm: the replica's down side carries the down compensator too
Ncr URP G VDD VDD pmos_lvt L=1u nfin=48 ; servo device: carries the slow corner's top-end deficit with G near 0.38 V; sigma Vt 0.6 mV
Ncm UPX G VDD VDD pmos_lvt L=1u nfin=96 ; 2x Ncr (the replica is half scale): the correction into UPX
* the replica's cascode gates: VREF is not a port here; the same vdd/2 from equal resistors
Rr1 VDD VREFR {100k*rscale}
Rr2 VREFR VSS {100k*rscale}
Cr VREFR VSS {0.5p*cscale}
* ---- OTA: XR against VCTRL, output G (XR low -> G falls -> more up current) ----
Nfa SA VCTRL VSS VDD pmos_lvt L=100n nfin=96 ; level shift of VCTRL, wide and lightly biased: lifts the pair off its tail at 0.20 V, no clipping at 0.50 V (a 16-fin L=1u follower at 2 uA clipped)
Nfb SA PB VDD VDD pmos_lvt L=1u nfin=3 ; follower current 0.75 uA
Nfc SB XR VSS VDD pmos_lvt L=100n nfin=96 ; level shift of XR, matched to Nfa; sigma Vt 1.4 mV
Nfd SB PB VDD VDD pmos_lvt L=1u nfin=3 ; matched to Nfb
No1 G SA OT VSS nmos_lvt L=1u nfin=16 ; VCTRL input, output side; 320 fin-lengths, sigma Vt 1.1 mV
No2 OD SB OT VSS nmos_lvt L=1u nfin=16 ; XR input, diode side; matched to No1
No3 OD OD VDD VDD pmos_lvt L=1u nfin=16 ; mirror load, diode
No4 G OD VDD VDD pmos_lvt L=1u nfin=16 ; mirror load, output
No5 OT NB VSS VSS nmos_lvt L=1u nfin=8 ; tail 2 uA
* dominant pole on G: 0.5 pF rang at fast (XR is a cascoded, high-impedance node); 1 pF is settled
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
