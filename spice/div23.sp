* div23: TSPC 2/3 divider cell of the modular divider (Vaucher-style cell, single-phase clock)
*
* Ports: VDD VSS FIN P MODIN FOUT MODOUT (MODIN and MODOUT active high)
*
* On each rising edge of FIN:   A <= ~A & ~B      (FA stores AB = ~A;  AB <= ~(AB & BB))
*                               B <= M & P        (FB stores BB = ~B;  BB <= ~(M & P))
* M = A & L, L = MODIN latched while A is low and held from A's rise (latch LA, stage MZ).
* FOUT = A: one rising edge every 2 FIN cycles, or 3 when the cell swallows (M and P high).
* MODOUT = M: high for one FIN cycle once per division cycle, when MODIN was high at A's rise.
* Chained as in mmd.sp: N = 2^4 + 8 P3 + 4 P2 + 2 P1 + P0, last cell's MODIN tied high.
* FA and FB are Yuan-Svensson TSPC flip-flops with the logic in their first stage.
.subckt div23 VDD VSS FIN P MODIN FOUT MODOUT
* ---- FA: AB <= NAND(AB, BB) on FIN rise; sets the /2 loop speed (critical path) ----
NA1a fa1 AB VDD VDD pmos_lvt L=20n nfin=2 ; stage-1 pull-up, parallel pair of the NAND
NA1b fa1 BB VDD VDD pmos_lvt L=20n nfin=2 ; stage-1 pull-up, parallel pair of the NAND
NA1c XA FIN fa1 VDD pmos_lvt L=20n nfin=2 ; clock gate of the p-latch
NA1d XA AB fa2 VSS nmos_lvt L=20n nfin=2 ; stage-1 pull-down, series NAND
NA1e fa2 BB VSS VSS nmos_lvt L=20n nfin=2 ; stage-1 pull-down, series NAND
NA2a YA FIN VDD VDD pmos_lvt L=20n nfin=2 ; precharge of the n-stage
NA2b YA XA fa3 VSS nmos_lvt L=20n nfin=2 ; evaluate
NA2c fa3 FIN VSS VSS nmos_lvt L=20n nfin=2 ; clock foot
NA3a AB YA VDD VDD pmos_lvt L=20n nfin=2 ; output pull-up
NA3c AB YA fa4 VSS nmos_lvt L=20n nfin=2 ; output pull-down
NA3b fa4 FIN VSS VSS nmos_lvt L=20n nfin=2 ; output n-latch clock, at the rail: fa4 follows AB while FIN is low
* ---- FB: BB <= NAND(M, P) on FIN rise (swallow one FIN cycle) ----
NB1a fb1 MODOUT VDD VDD pmos_lvt L=20n nfin=2 ; stage-1 pull-up, parallel pair of the NAND
NB1b fb1 P VDD VDD pmos_lvt L=20n nfin=2 ; stage-1 pull-up, parallel pair of the NAND
NB1c XB FIN fb1 VDD pmos_lvt L=20n nfin=2 ; clock gate of the p-latch
NB1d XB MODOUT fb2 VSS nmos_lvt L=20n nfin=2 ; stage-1 pull-down, series NAND
NB1e fb2 P VSS VSS nmos_lvt L=20n nfin=2 ; stage-1 pull-down, series NAND
NB2a YB FIN VDD VDD pmos_lvt L=20n nfin=2 ; precharge of the n-stage
NB2b YB XB fb3 VSS nmos_lvt L=20n nfin=2 ; evaluate
NB2c fb3 FIN VSS VSS nmos_lvt L=20n nfin=2 ; clock foot
NB3a BB YB VDD VDD pmos_lvt L=20n nfin=2 ; output pull-up
NB3c BB YB fb4 VSS nmos_lvt L=20n nfin=2 ; output pull-down
NB3b fb4 FIN VSS VSS nmos_lvt L=20n nfin=2 ; output n-latch clock, at the rail
* ---- FOUT = ~AB: static drive of the next cell's clock ----
NO1 FOUT AB VDD VDD pmos_lvt L=20n nfin=2 ; drives the next cell's clock
NO2 FOUT AB VSS VSS nmos_lvt L=20n nfin=2 ; drives the next cell's clock
* ---- LA: n-latch of MODIN, transparent while AB is high (A low) ----
NL1 LB MODIN VDD VDD pmos_lvt L=20n nfin=1 ; latch pull-up (MODIN low)
NL3 LB AB la1 VSS nmos_lvt L=20n nfin=1 ; latch clock, next to LB: a closed latch shares no charge with la1
NL2 la1 MODIN VSS VSS nmos_lvt L=20n nfin=1 ; latch pull-down
* ---- MZ: p-precharge stage, MODOUT = A & ~LB, reset while A is low ----
NM1 mz1 AB VDD VDD pmos_lvt L=20n nfin=1 ; evaluate while A is high
NM2 MODOUT LB mz1 VDD pmos_lvt L=20n nfin=1 ; pull-up when MODIN was high
NM3 MODOUT AB VSS VSS nmos_lvt L=20n nfin=1 ; clears MODOUT while A is low
* ---- wire load on every local net ----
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
