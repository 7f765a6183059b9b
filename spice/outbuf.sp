* outbuf: autssp output buffer, OBI (vco buffer) -> CLK_OUT (lane clock driver load)
*
* Four inverters, non-inverting: IN -> S1 -> S2 -> S3 -> S4 -> OUT.
* S2 carries two trim legs in parallel with its inverter: a PMOS pull-up leg whose
* strength falls as VTP rises, and an NMOS pull-down leg whose strength rises with VTN.
* Raising VTP and VTN together makes S2 fall faster and rise slower, so the high time
* of S2's output, and of OUT two inversions later, shrinks: the duty cycle falls.
* The corrector (dcc) drives VTP and VTN together; neutral is vdd/2 on both.
* Load at OUT (added by the parent): 3 fF route, kit INVx3, INVx8, 10 fF.
.subckt outbuf VDD VSS IN VTP VTN OUT
* S1: small input stage, keeps the load on the vco's buffer node light
N1p n1 IN VDD VDD pmos_lvt L=20n nfin=2 ; 4 fins of gate on OBI; fan-out ~5 into S2 and its legs
N1n n1 IN VSS VSS nmos_lvt L=20n nfin=2 ; matched to N1p
* S2: trim stage, a deliberately weak inverter so the legs move its edges by ps
N2p n2 n1 VDD VDD pmos_lvt L=40n nfin=1 ; weak core: legs take a large share of the drive
N2n n2 n1 VSS VSS nmos_lvt L=40n nfin=1 ; matched to N2p
N2pc pl VTP VDD VDD pmos_lvt L=20n nfin=8 ; pull-up leg strength, set by VTP; 8 fins: +-8% range at fast
N2ps n2 n1 pl VDD pmos_lvt L=20n nfin=8 ; leg switch, conducts while n1 is low
N2ns n2 n1 nl VSS nmos_lvt L=20n nfin=8 ; leg switch, conducts while n1 is high
N2nc nl VTN VSS VSS nmos_lvt L=20n nfin=8 ; pull-down leg strength, set by VTN; matched to N2pc
* S3, S4: taper to the load (3 fF route + INVx3 gate, 18 fins)
N3p n3 n2 VDD VDD pmos_lvt L=20n nfin=4 ; slows S2's edges so the legs shift them by ps
N3n n3 n2 VSS VSS nmos_lvt L=20n nfin=4 ; matched to N3p
N4p OUT n3 VDD VDD pmos_lvt L=20n nfin=8 ; fan-out ~2.5 into the stated load; 0.11 mW with load at 7.75 GHz
N4n OUT n3 VSS VSS nmos_lvt L=20n nfin=8 ; matched to N4p
* wire load of every local net
Cw_n1 n1 VSS {0.15f*wireload*cscale}
Cw_n2 n2 VSS {0.15f*wireload*cscale}
Cw_n3 n3 VSS {0.15f*wireload*cscale}
Cw_pl pl VSS {0.15f*wireload*cscale}
Cw_nl nl VSS {0.15f*wireload*cscale}
.ends outbuf
