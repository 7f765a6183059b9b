* sscp: autssp sub-sampling charge pump core.
* Ports: VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX
*
* Up path: source Nsrc (PB mirror, 38 uA, 5% under the down sink on purpose: sscpcomp's
* replica servo always adds the rest, so it can track the down side at both ends) into the
* summing node UPX. From UPX a PMOS pair
* steers the current: Nupo (gate GUP = VREF while enabled) to VCTRL, Nupd (gate VSAM) to
* the dummy sink VSS. While UPEN is low, GUP is pulled to VDD (Nupo off for any VCTRL in
* 0.2-0.5 V, since its gate is above both its terminals) and Nupx, a copy of Nupo with its
* gate GUPX at VREF, takes the current to VSS: the source keeps running, VCTRL sees no charge
* between pulses, and UPX rests at the level it holds in the pulse, so no charge is spent
* recharging it at each enable (doc/notes/pump-pulsed-charge.md). The down path is the
* NMOS mirror image (sink Nsnk from DNX, Ndno to VCTRL, Ndnd to VDD, Ndnx off-path).
* The pair is unequal (output device 16x the dummy in W/L) and works in weak inversion, so
* that with VSAM = VREF most of the tail goes to the output and the slope of the output
* current with VSAM, I p (1 - p) / (n Ut), is a fraction of the full pair's. Measured (DC,
* both paths enabled, VCTRL 0.35 V, VSAM = VREF +- 10 mV, with bias and sscpcomp, hand
* deck): g_cp 144 uA/V tt, 111 slow, 212 fast; VSAM above VREF pushes current into VCTRL (up).
* Iup vs Idn rests on Nsnk and the bias's Nn1 (same L, replica drain voltages), and on
* sscpcomp's replica servo, which brings the up side to the down side's current.
* UPX and DNX are ports: sscpcomp adds its currents there.
.subckt sscp VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX
* ---- up path ----
Nsrc UPX PB VDD VDD pmos_lvt L=2u nfin=304 ; 38 uA at PB, 5% under the sink: sscpcomp's servo adds the rest; 30400 fin-lengths: sigma Vt 0.17 mV
Nupo VCTRL GUP UPX VDD pmos_lvt L=40n nfin=384 ; output side in weak inversion: Vsg ~0.21 V (tt) leaves Nsrc Vsd ~0.14 V; sigma Vt 1.1 mV moves UPX little
Nupd VSS VSAM UPX VDD pmos_lvt L=40n nfin=24 ; dummy side, 1/16 of Nupo: sets g_cp
Nupx VSS GUPX UPX VDD pmos_lvt L=40n nfin=384 ; off-path, equal to Nupo: gate at VREF while UPEN is low, so UPX rests where the pulse needs it
Nuxg GUPX UPEN VREF VDD pmos_lvt L=20n nfin=8 ; GUPX = VREF while disabled
Nuxf GUPX UPENB VDD VDD pmos_lvt L=20n nfin=8 ; GUPX = VDD while enabled: Nupx off
Nupg GUP UPEN VREF VSS nmos_lvt L=20n nfin=8 ; GUP = VREF while enabled: 8 fins to settle Nupo's gate within the pulse
Nupf GUP UPEN VDD VDD pmos_lvt L=20n nfin=8 ; GUP = VDD while disabled: Nupo off
* ---- down path ----
Nsnk DNX NB VSS VSS nmos_lvt L=2u nfin=320 ; 40 uA at NB; 32000 fin-lengths: sigma Vt 0.17 mV, ~0.25% of Idn
Ndno VCTRL GDN DNX VSS nmos_lvt L=40n nfin=288 ; output side in weak inversion: low Vgs leaves Nsnk Vds ~0.15 V; sigma Vt 1.25 mV
Ndnd VDD VSAM DNX VSS nmos_lvt L=40n nfin=18 ; dummy side, 1/16 of Ndno: sets g_cp
Ndnx VDD GDNX DNX VSS nmos_lvt L=40n nfin=288 ; off-path, equal to Ndno: gate at VREF while DNEN is low, so DNX rests where the pulse needs it
Ndxg GDNX DNENB VREF VSS nmos_lvt L=20n nfin=8 ; GDNX = VREF while disabled
Ndxf GDNX DNEN VSS VSS nmos_lvt L=20n nfin=8 ; GDNX = VSS while enabled: Ndnx off
Ndng GDN DNENB VREF VDD pmos_lvt L=20n nfin=8 ; GDN = VREF while enabled: 8 fins to settle Ndno's gate within the pulse
Ndnf GDN DNENB VSS VSS nmos_lvt L=20n nfin=8 ; GDN = VSS while disabled: Ndno off
* ---- UPEN inverter ----
Nuip UPENB UPEN VDD VDD pmos_lvt L=20n nfin=4 ; drives Nuxf (8 fins of gate)
Nuin UPENB UPEN VSS VSS nmos_lvt L=20n nfin=3 ; balanced edges with Nuip
* ---- DNEN inverter ----
Ninp DNENB DNEN VDD VDD pmos_lvt L=20n nfin=6 ; drives Ndnx, Ndng, Ndnf (52 fins of gate)
Ninn DNENB DNEN VSS VSS nmos_lvt L=20n nfin=4 ; balanced edges with Ninp
Cw_GUP GUP VSS {0.15f*wireload*cscale}
Cw_GDN GDN VSS {0.15f*wireload*cscale}
Cw_DNENB DNENB VSS {0.15f*wireload*cscale}
Cw_UPENB UPENB VSS {0.15f*wireload*cscale}
Cw_GUPX GUPX VSS {0.15f*wireload*cscale}
Cw_GDNX GDNX VSS {0.15f*wireload*cscale}
.ends sscp
