* sscp: sub-sampling charge pump
.subckt sscp VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX
* ---- up path ----
Nsrc UPX PB VDD VDD pmos_lvt L=2u nfin=304 ; 38 uA, 5% under the sink: sscpcomp's servo adds the rest; 30400 fin-lengths for matching
Nupo VCTRL GUP UPX VDD pmos_lvt L=40n nfin=384 ; output side in weak inversion: low Vsg leaves Nsrc its Vsd
Nupd VSS VSAM UPX VDD pmos_lvt L=40n nfin=24 ; dummy side, 1/16 of Nupo: sets g_cp
Nupx VSS GUPX UPX VDD pmos_lvt L=40n nfin=384 ; off-path, equal to Nupo: gate at VREF while UPEN is low, so UPX rests where the pulse needs it
Nuxg GUPX UPEN VREF VDD pmos_lvt L=20n nfin=8 ; GUPX = VREF while disabled
Nuxf GUPX UPENB VDD VDD pmos_lvt L=20n nfin=8 ; GUPX = VDD while enabled: Nupx off
Nupg GUP UPEN VREF VSS nmos_lvt L=20n nfin=8 ; GUP = VREF while enabled: 8 fins to settle Nupo's gate within the pulse
Nupf GUP UPEN VDD VDD pmos_lvt L=20n nfin=8 ; GUP = VDD while disabled: Nupo off
* ---- down path ----
Nsnk DNX NB VSS VSS nmos_lvt L=2u nfin=320 ; 40 uA at NB; 32000 fin-lengths for matching
Ndno VCTRL GDN DNX VSS nmos_lvt L=40n nfin=288 ; output side in weak inversion: low Vgs leaves Nsnk its Vds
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
