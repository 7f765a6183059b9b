* sscp: autssp sub-sampling charge pump core.
* Ports: VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX
*
* Up path: source Nsrc (PB mirror, 40 uA) into the summing node UPX. From UPX a PMOS pair
* steers the current: Nupo (gate GUP = VREF while enabled) to VCTRL, Nupd (gate VSAM) to
* the dummy sink VSS. While UPEN is low, GUP is pulled to VDD (Nupo off for any VCTRL in
* 0.2-0.5 V, since its gate is above both its terminals) and Nupx takes the current to VSS,
* so the source keeps running and VCTRL sees no charge between pulses. The down path is
* the NMOS mirror image (sink Nsnk from DNX, Ndno to VCTRL, Ndnd to VDD, Ndnx off-path),
* switched from DNENB so that all its edges come from one inverter.
* The pair is unequal (output device 16x the dummy) and works in weak inversion: with VSAM
* = VREF the output side takes ~94% of the tail, and the slope of the output current with
* VSAM is I p (1 - p) / (n Ut), ~65 uA/V a path, ~130 uA/V in all. Under the constant-gm
* bias (I ~ n Ut / R) this keeps g_cp R1 constant. VSAM above VREF pushes VCTRL up.
* UPX and DNX are ports: sscpcomp adds its currents there.
.subckt sscp VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX
* ---- up path ----
Nsrc UPX PB VDD VDD pmos_lvt L=2u nfin=320 ; 40 uA at PB; 32000 fin-lengths: sigma Vt 0.17 mV, ~0.15% of Iup
Nupo VCTRL GUP UPX VDD pmos_lvt L=40n nfin=128 ; output side in weak inversion: Vsg ~0.2 V (tt) leaves Nsrc Vsd ~0.12 V and lifts UPX for VCTRL up to 0.5 V at slow
Nupd VSS VSAM UPX VDD pmos_lvt L=40n nfin=8 ; dummy side, 1/16 of Nupo: sets g_cp, light load on VSAM
Nupx VSS UPEN UPX VDD pmos_lvt L=20n nfin=48 ; off-path while UPEN low: holds UPX near 0.3 V
Nupg GUP UPEN VREF VSS nmos_lvt L=20n nfin=8 ; GUP = VREF while enabled; ~1 kOhm settles Nupo's gate in ~15 ps
Nupf GUP UPEN VDD VDD pmos_lvt L=20n nfin=8 ; GUP = VDD while disabled: Nupo off
* ---- down path ----
Nsnk DNX NB VSS VSS nmos_lvt L=2u nfin=320 ; 40 uA at NB; 32000 fin-lengths: sigma Vt 0.17 mV, ~0.25% of Idn
Ndno VCTRL GDN DNX VSS nmos_lvt L=40n nfin=288 ; output side in weak inversion: low Vgs leaves Nsnk Vds ~0.15 V; sigma Vt 1.25 mV
Ndnd VDD VSAM DNX VSS nmos_lvt L=20n nfin=9 ; dummy side, W/L 1/16 of Ndno
Ndnx VDD DNENB DNX VSS nmos_lvt L=20n nfin=36 ; off-path while DNEN low: holds DNX near 0.45 V
Ndng GDN DNENB VREF VDD pmos_lvt L=20n nfin=8 ; GDN = VREF while enabled
Ndnf GDN DNENB VSS VSS nmos_lvt L=20n nfin=8 ; GDN = VSS while disabled: Ndno off
* ---- DNEN inverter ----
Ninp DNENB DNEN VDD VDD pmos_lvt L=20n nfin=6 ; drives Ndnx, Ndng, Ndnf (~4 fF) in a few ps
Ninn DNENB DNEN VSS VSS nmos_lvt L=20n nfin=4 ; balanced edges with Ninp
Cw_GUP GUP VSS {0.15f*wireload*cscale}
Cw_GDN GDN VSS {0.15f*wireload*cscale}
Cw_DNENB DNENB VSS {0.15f*wireload*cscale}
.ends sscp
