* dzpump: dead-zone charge pump of the frequency-locked helper, with FLLACT
.subckt dzpump VDD VSS UP DN FLLEN DZW FLLCLR NB PB VCTRL FLLACT
* ---- dead-zone width select
Ndzp dzb DZW VDD VDD pmos_lvt L=20n nfin=1 ; DZW inverter, static
Ndzn dzb DZW VSS VSS nmos_lvt L=20n nfin=1 ; DZW inverter, static
* ---- UP delay node
Npu  xu  UP    VDD VDD pmos_lvt L=20n nfin=2 ; precharge: restores xu within ps of UP falling
Nku  xu  FLLEN VDD VDD pmos_lvt L=20n nfin=1 ; holds xu high while the FLL is disabled
Nxu  xu  UP    su  VSS nmos_lvt L=20n nfin=2 ; evaluate while UP is high
Nfu  su  dzb   fo  VSS nmos_lvt L=20n nfin=2 ; fast leg (DZW low): narrow zone, still above the PFD's minimum pulse
Nsu  su  NB    fo  VSS nmos_lvt L=1u nfin=4 ; slow leg, 1 uA: sets the ~1 ns wide zone with Cxu
Cxu  xu  VSS {3f*cscale} ; delay capacitance: sets both dead zones with the legs' currents
* ---- DN delay node (same sizes)
Npd  xd  DN    VDD VDD pmos_lvt L=20n nfin=2 ; as Npu
Nkd  xd  FLLEN VDD VDD pmos_lvt L=20n nfin=1 ; as Nku
Nxd  xd  DN    sd  VSS nmos_lvt L=20n nfin=2 ; as Nxu
Nfd  sd  dzb   fo  VSS nmos_lvt L=20n nfin=2 ; as Nfu
Nsd  sd  NB    fo  VSS nmos_lvt L=1u nfin=4 ; as Nsu
Cxd  xd  VSS {3f*cscale} ; as Cxu
Nft  fo  FLLEN VSS VSS nmos_lvt L=20n nfin=4 ; shared foot: FLLEN low stops both discharges
* ---- switch drivers
Neu1 enu  xu  VDD VDD pmos_lvt L=20n nfin=1 ; ENUP = not xu
Neu2 enu  xu  VSS VSS nmos_lvt L=20n nfin=1 ; ENUP = not xu
Neu3 enub enu VDD VDD pmos_lvt L=20n nfin=2 ; ENUPB drives the PMOS switch gates
Neu4 enub enu VSS VSS nmos_lvt L=20n nfin=2 ; ENUPB drives the PMOS switch gates
Ned1 endn  xd  VDD VDD pmos_lvt L=20n nfin=2 ; ENDN = not xd, drives the NMOS switch gates
Ned2 endn  xd  VSS VSS nmos_lvt L=20n nfin=2 ; ENDN = not xd
* ---- pump, local mirrors of gain 8.75
Nrp  gn   PB   VDD VDD pmos_lvt L=1u nfin=32 ; 32 fins x 0.25 uA = 8 uA reference; its drain never moves: no kick on PB
Nrn  gn   gn   VSS VSS nmos_lvt L=60n nfin=8 ; local sink diode; gain 8.75 and short L keep the gate kick of Nsnk small
Nsnk ns   gn   VSS VSS nmos_lvt L=60n nfin=70 ; x8.75 of the diode: 70 uA sink
Nsn1 nm   endn ns  VSS nmos_lvt L=20n nfin=24 ; inner sink switch, as Nsp1
Nsn2 VCTRL endn nm VSS nmos_lvt L=20n nfin=24 ; outer switch: gate 0, source VCTRL, nm at vdd when off
Ncn  nm   endn VDD VDD pmos_lvt L=20n nfin=1 ; off: lifts nm to vdd, outer switch Vgs = -VCTRL: leakage cut
Nqn  gp   NB   VSS VSS nmos_lvt L=1u nfin=32 ; 32 fins x 0.25 uA = 8 uA reference; its drain never moves: no kick on NB
Nqp  gp   gp   VDD VDD pmos_lvt L=60n nfin=8 ; local source diode, as Nrn
Nsrc ps   gp   VDD VDD pmos_lvt L=60n nfin=70 ; x8.75 of the diode: 70 uA source
Nsp1 pm   enub ps  VDD pmos_lvt L=20n nfin=24 ; inner source switch: 24 fins hold the current at the top of VCTRL
Nsp2 VCTRL enub pm VDD pmos_lvt L=40n nfin=32 ; outer switch: L=40n halves its off leakage
Ncp  pm   enub VSS VSS nmos_lvt L=20n nfin=1 ; off: pulls pm to 0, outer switch Vgs = vdd-VCTRL: leakage cut
* ---- FLLACT latch (set dominant)
Nla1 la1  enu  VDD VDD pmos_lvt L=20n nfin=1 ; NOR3 pull-up stack
Nla2 la2  endn  la1 VDD pmos_lvt L=20n nfin=1 ; NOR3 pull-up stack
Nla3 fa   fb   la2 VDD pmos_lvt L=20n nfin=1 ; NOR3 pull-up stack
Nla4 fa   enu  VSS VSS nmos_lvt L=20n nfin=1 ; set by the up switch enable
Nla5 fa   endn  VSS VSS nmos_lvt L=20n nfin=1 ; set by the down switch enable
Nla6 fa   fb   VSS VSS nmos_lvt L=20n nfin=1 ; latch feedback
Nlb1 lb1  FLLCLR VDD VDD pmos_lvt L=20n nfin=1 ; NOR2 pull-up stack
Nlb2 fb   fa   lb1 VDD pmos_lvt L=20n nfin=1 ; NOR2 pull-up stack
Nlb3 fb   FLLCLR VSS VSS nmos_lvt L=20n nfin=1 ; clear
Nlb4 fb   fa   VSS VSS nmos_lvt L=20n nfin=1 ; latch feedback
Nlo1 FLLACT fa VDD VDD pmos_lvt L=20n nfin=1 ; output to the logic (kit-cell input)
Nlo2 FLLACT fa VSS VSS nmos_lvt L=20n nfin=1 ; output to the logic
* ---- wire load
Cw_dzb dzb VSS {0.15f*wireload*cscale}
Cw_xu xu VSS {0.15f*wireload*cscale}
Cw_su su VSS {0.15f*wireload*cscale}
Cw_xd xd VSS {0.15f*wireload*cscale}
Cw_sd sd VSS {0.15f*wireload*cscale}
Cw_fo fo VSS {0.15f*wireload*cscale}
Cw_enu enu VSS {0.15f*wireload*cscale}
Cw_enub enub VSS {0.15f*wireload*cscale}
Cw_end endn VSS {0.15f*wireload*cscale}
Cw_gn gn VSS {0.15f*wireload*cscale}
Cw_gp gp VSS {0.15f*wireload*cscale}
Cw_ps ps VSS {0.15f*wireload*cscale}
Cw_pm pm VSS {0.15f*wireload*cscale}
Cw_nm nm VSS {0.15f*wireload*cscale}
Cw_ns ns VSS {0.15f*wireload*cscale}
Cw_la1 la1 VSS {0.15f*wireload*cscale}
Cw_la2 la2 VSS {0.15f*wireload*cscale}
Cw_fa fa VSS {0.15f*wireload*cscale}
Cw_lb1 lb1 VSS {0.15f*wireload*cscale}
Cw_fb fb VSS {0.15f*wireload*cscale}
.ends dzpump
