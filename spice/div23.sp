* div23: TSPC 2/3 cell of the modular divider
.subckt div23 VDD VSS FIN P MODIN FOUT MODOUT
* ---- FA: AB <= NAND(AB, BB), the critical /2 loop ----
NA1a fa1 AB VDD VDD pmos_lvt L=20n nfin=1 ; NAND pull-up (AB); 1 fin is fast enough
NA1b fa1 BB VDD VDD pmos_lvt L=20n nfin=1 ; NAND pull-up (BB); as NA1a
NA1c XA FIN fa1 VDD pmos_lvt L=20n nfin=1 ; p-latch clock, next to XA; 1 fin: small FIN load
NA1d XA AB fa2 VSS nmos_lvt L=20n nfin=1 ; NAND pull-down (AB), 1 fin as NA1a
NA1e fa2 BB VSS VSS nmos_lvt L=20n nfin=1 ; NAND pull-down (BB), 1 fin as NA1a
NA2a YA FIN VDD VDD pmos_lvt L=20n nfin=1 ; precharge of YA; 1 fin: YA is two gates and 0.15 fF
NA2b YA XA fa3 VSS nmos_lvt L=20n nfin=1 ; evaluate, next to YA; 1 fin as NA2a
NA2c fa3 FIN VSS VSS nmos_lvt L=20n nfin=1 ; clock foot; 1 fin as NA2a
NA3a AB YA VDD VDD pmos_lvt L=20n nfin=1 ; output pull-up; 1 fin drives AB (6 gates, 0.15 fF)
NA3c AB YA fa4 VSS nmos_lvt L=20n nfin=1 ; output pull-down, next to AB; 1 fin as NA3a
NA3b fa4 FIN VSS VSS nmos_lvt L=20n nfin=1 ; clock at the rail: fa4 follows AB while FIN is low
* ---- FB: BB <= NAND(M, P) ----
NB1a fb1 MODOUT VDD VDD pmos_lvt L=20n nfin=1 ; NAND pull-up (M); 1 fin: M has a whole FIN cycle
NB1b fb1 P VDD VDD pmos_lvt L=20n nfin=1 ; NAND pull-up (P, static); 1 fin
NB1c XB FIN fb1 VDD pmos_lvt L=20n nfin=1 ; p-latch clock, next to XB; 1 fin: small FIN load
NB1d XB MODOUT fb2 VSS nmos_lvt L=20n nfin=1 ; NAND pull-down (M); 1 fin
NB1e fb2 P VSS VSS nmos_lvt L=20n nfin=1 ; NAND pull-down (P); 1 fin
NB2a YB FIN VDD VDD pmos_lvt L=20n nfin=1 ; precharge of YB; 1 fin as NA2a
NB2b YB XB fb3 VSS nmos_lvt L=20n nfin=1 ; evaluate, next to YB; 1 fin
NB2c fb3 FIN VSS VSS nmos_lvt L=20n nfin=1 ; clock foot; 1 fin
NB3a BB YB VDD VDD pmos_lvt L=20n nfin=1 ; output pull-up; BB drives FA's NAND (2 gates)
NB3c BB YB fb4 VSS nmos_lvt L=20n nfin=1 ; output pull-down, next to BB; 1 fin
NB3b fb4 FIN VSS VSS nmos_lvt L=20n nfin=1 ; clock at the rail, as NA3b
* ---- FOUT = ~AB, static ----
NO1 FOUT AB VDD VDD pmos_lvt L=20n nfin=1 ; 1 fin: the next cell's 8 clock gates, or DIV
NO2 FOUT AB VSS VSS nmos_lvt L=20n nfin=1 ; 1 fin, as NO1
* ---- LA: n-latch of MODIN ----
NL1 LB MODIN VDD VDD pmos_lvt L=20n nfin=1 ; pull-up; may raise LB while closed (MZ holds M)
NL3 LB AB la1 VSS nmos_lvt L=20n nfin=1 ; latch clock next to LB: closed, LB shares no charge
NL2 la1 MODIN VSS VSS nmos_lvt L=20n nfin=1 ; data pull-down at the rail; 1 fin
* ---- MZ: MODOUT = A & ~LB ----
NM1 mz1 AB VDD VDD pmos_lvt L=20n nfin=1 ; evaluates while A is high; 1 fin: M has a FIN cycle
NM2 MODOUT LB mz1 VDD pmos_lvt L=20n nfin=1 ; pull-up when MODIN was high, next to MODOUT
NM3 MODOUT AB VSS VSS nmos_lvt L=20n nfin=1 ; clears MODOUT while A is low; 1 fin
* ---- wire load ----
Cw_fa1 fa1 VSS {0.15f*wireload*cscale}
Cw_fa2 fa2 VSS {0.15f*wireload*cscale}
Cw_fa3 fa3 VSS {0.15f*wireload*cscale}
Cw_fa4 fa4 VSS {0.15f*wireload*cscale}
Cw_XA XA VSS {0.15f*wireload*cscale}
Cw_YA YA VSS {0.15f*wireload*cscale}
Cw_AB AB VSS {0.15f*wireload*cscale}
Cw_fb1 fb1 VSS {0.15f*wireload*cscale}
Cw_fb2 fb2 VSS {0.15f*wireload*cscale}
Cw_fb3 fb3 VSS {0.15f*wireload*cscale}
Cw_fb4 fb4 VSS {0.15f*wireload*cscale}
Cw_XB XB VSS {0.15f*wireload*cscale}
Cw_YB YB VSS {0.15f*wireload*cscale}
Cw_BB BB VSS {0.15f*wireload*cscale}
Cw_LB LB VSS {0.15f*wireload*cscale}
Cw_la1 la1 VSS {0.15f*wireload*cscale}
Cw_mz1 mz1 VSS {0.15f*wireload*cscale}
.ends div23
