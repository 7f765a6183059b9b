* pfd: autssp frequency-locked helper, TSPC phase-frequency detector
*
* Two resettable TSPC flip-flops with D tied high, one clocked by REF, one by DIV; their
* outputs UP and DN reset both through one NOR of the inverted outputs (= AND of UP and DN).
* Each flip-flop (REF side shown, nodes a, b):
*   a: armed node. Pulled low by RST; recharged through a PMOS pair (RST low and CLK low),
*      so it re-arms only after the clock has fallen: a clock held high never retriggers.
*   b: active-low output. Discharged by the clock's rising edge while a is high; pulled back
*      high by a PMOS gated by a when RST drops a. b is dynamic low until the reset.
*   UP = not b.
* RST = NOR(bu, bd): the reset path is three gates long (NOR, the pull-down on a, the pull-up
* on b); its length sets the minimum UP/DN pulse. Measured (REF and DIV in phase, each through
* two kit INVx2 from 30 ps edges, UP/DN loaded by dzpump + 1 fF, pre-layout wire loads):
*   min UP/DN width at vdd/2   23 ps tt, 33 ps slow, 16 ps fast
*   UP/DN peak in that pulse   0.680 of 0.70 V tt, 0.638 of 0.665 slow, 0.718 of 0.735 fast
*   clock edge to UP/DN        14 ps tt, 20 ps slow, 11 ps fast
*   later output to RST rise   2.2 ps tt, 3.2 ps slow, 1.8 ps fast; RST high 16/23/11 ps
* Inputs: REF full swing from the reference buffer; DIV full swing from the divider.
* Load on UP/DN: the dead-zone pump's input gates plus 1 fF of route (in the parent).
.subckt pfd VDD VSS REF DIV UP DN
* ---- REF flip-flop
Nau1 xu  rst VDD VDD pmos_lvt L=20n nfin=1 ; re-arm pull-up, series with the clock PMOS: slow is fine (a has a cycle)
Nau2 au  REF xu  VDD pmos_lvt L=20n nfin=1 ; re-arms only while REF is low
Nau3 au  rst VSS VSS nmos_lvt L=20n nfin=1 ; reset pulls the armed node low
Nbu1 bu  au  VDD VDD pmos_lvt L=20n nfin=1 ; restores b once a falls: part of the reset path
Nbu2 bu  au  yu  VSS nmos_lvt L=20n nfin=2 ; evaluate stack, 2 fins: REF edge to UP in a few ps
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
* ---- wire load of every local net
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
