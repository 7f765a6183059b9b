* bias: constant-gm reference, VREF and the precharge reference VMR
.subckt bias VDD VSS NB PB VREF VMR
* ---- constant-gm core, K = 4 ----
Npa NA PB VDD VDD pmos_lvt L=2u nfin=160 ; K I = 20 uA, half of Nsrc at its L; 16000 fin-lengths for matching
Nra NB VREF NA VDD pmos_lvt L=40n nfin=192 ; replica of Nupo at half its current and size: NA ~ UPX
Nrn NB VREF ND VSS nmos_lvt L=40n nfin=144 ; replica of Ndno at half its current and size: ND ~ DNX
Nn1 ND NB VSS VSS nmos_lvt L=2u nfin=160 ; NB at K I = 20 uA, half of Nsnk at its L; 16000 fin-lengths for matching
Npb PB PB VDD VDD pmos_lvt L=2u nfin=40 ; PB diode at I = Npa / 4 (K = 4)
Nn2 PB NB RS VSS nmos_lvt L=2u nfin=160 ; same size as Nn1 at I: n Ut ln4 across R1
R1 RS VSS {12.5k*rscale}
Cw_NA NA VSS {0.15f*wireload*cscale}
Cw_ND ND VSS {0.15f*wireload*cscale}
Cw_RS RS VSS {0.15f*wireload*cscale}
* ---- start-up ----
Nsu1 SU VREF VDD VDD pmos_lvt L=1u nfin=3 ; reference pull-up from VREF
Nsu2 SU NB VSS VSS nmos_lvt L=2u nfin=9 ; an Nn1 of 9 fins: outsinks Nsu1 once NB is near final
Nsu3 PB SU VSS VSS nmos_lvt L=100n nfin=1 ; pulls PB, the slow node, down; NB follows through Npa
Cw_SU SU VSS {0.15f*wireload*cscale}
* ---- VREF = vdd/2 ----
* 6.25 kOhm Thevenin, so that the hot gate leakage of Nupo or Ndno hardly moves VREF
R2 VDD VREF {12.5k*rscale}
R3 VREF VIN {9.375k*rscale}
R4 VIN VSS {3.125k*rscale}
C1 VREF VSS {2p*cscale}
Cw_VIN VIN VSS {0.15f*wireload*cscale}
* ---- VMR: flipped voltage follower ----
Nfv1 FX VIN VMR VDD pmos_lvt L=20n nfin=8 ; follower at Ib: VMR = VIN + Vsg
Nfv2 VMR FX VDD VDD pmos_lvt L=20n nfin=1 ; shunt device: one fin keeps FX low enough for Nfv1 to saturate
Nfv3 FX NB VSS VSS nmos_lvt L=1u nfin=40 ; Ib = 10 uA: sinking limit of VMR
Cw_FX FX VSS {0.15f*wireload*cscale}
.ends bias
