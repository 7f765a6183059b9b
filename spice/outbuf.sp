* outbuf: autssp output buffer, OBI to CLK_OUT, with the corrector's trim legs in S2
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
N4p OUT n3 VDD VDD pmos_lvt L=20n nfin=11 ; 11:8 evens the edges at CLK_OUT, which the RC sensor reads as duty
N4n OUT n3 VSS VSS nmos_lvt L=20n nfin=8 ; fan-out ~2.5 into the stated load
* wire load of every local net
Cw_n1 n1 VSS {0.15f*wireload*cscale}
Cw_n2 n2 VSS {0.15f*wireload*cscale}
Cw_n3 n3 VSS {0.15f*wireload*cscale}
Cw_pl pl VSS {0.15f*wireload*cscale}
Cw_nl nl VSS {0.15f*wireload*cscale}
.ends outbuf
