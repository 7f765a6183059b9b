* pfd: TSPC phase-frequency detector of the frequency-locked helper
.subckt pfd VDD VSS REF DIV UP DN
* ---- REF flip-flop
Nau1 xu  rst VDD VDD pmos_lvt L=20n nfin=1 ; re-arm pull-up: slow is fine, a has a cycle
Nau2 au  REF xu  VDD pmos_lvt L=20n nfin=1 ; re-arms only while REF is low
Nau3 au  rst VSS VSS nmos_lvt L=20n nfin=1 ; reset pulls the armed node low
Nbu1 bu  au  VDD VDD pmos_lvt L=20n nfin=1 ; restores b once a falls: part of the reset path
Nbu2 bu  au  yu  VSS nmos_lvt L=20n nfin=2 ; evaluate stack, 2 fins for a fast REF edge to UP
Nbu3 yu  REF VSS VSS nmos_lvt L=20n nfin=2 ; clocked foot of the evaluate stack
Nup1 UP  bu  VDD VDD pmos_lvt L=20n nfin=2 ; output driver: pump input gates + 1 fF route
Nup2 UP  bu  VSS VSS nmos_lvt L=20n nfin=2 ; matched to the pull-up
* ---- DIV flip-flop (same sizes)
Nad1 xd  rst VDD VDD pmos_lvt L=20n nfin=1 ; as Nau1
Nad2 ad  DIV xd  VDD pmos_lvt L=20n nfin=1 ; as Nau2
Nad3 ad  rst VSS VSS nmos_lvt L=20n nfin=1 ; as Nau3
Nbd1 bd  ad  VDD VDD pmos_lvt L=20n nfin=1 ; as Nbu1
Nbd2 bd  ad  yd  VSS nmos_lvt L=20n nfin=2 ; as Nbu2
Nbd3 yd  DIV VSS VSS nmos_lvt L=20n nfin=2 ; as Nbu3
Ndn1 DN  bd  VDD VDD pmos_lvt L=20n nfin=2 ; as Nup1
Ndn2 DN  bd  VSS VSS nmos_lvt L=20n nfin=2 ; as Nup2
* ---- reset: RST = NOR(bu, bd) = UP and DN
Nr1  xr  bu  VDD VDD pmos_lvt L=20n nfin=1 ; series pull-up of the NOR
Nr2  rst bd  xr  VDD pmos_lvt L=20n nfin=1 ; second series PMOS
Nr3  rst bu  VSS VSS nmos_lvt L=20n nfin=1 ; NOR pull-down
Nr4  rst bd  VSS VSS nmos_lvt L=20n nfin=1 ; NOR pull-down
* ---- wire load
Cw_au au VSS {0.15f*wireload*cscale}
Cw_bu bu VSS {0.15f*wireload*cscale}
Cw_xu xu VSS {0.15f*wireload*cscale}
Cw_yu yu VSS {0.15f*wireload*cscale}
Cw_ad ad VSS {0.15f*wireload*cscale}
Cw_bd bd VSS {0.15f*wireload*cscale}
Cw_xd xd VSS {0.15f*wireload*cscale}
Cw_yd yd VSS {0.15f*wireload*cscale}
Cw_xr xr VSS {0.15f*wireload*cscale}
Cw_rst rst VSS {0.15f*wireload*cscale}
.ends pfd
