* dcc: autssp duty-cycle corrector
*
* RC sensor: SEN = mean of CLK = duty * vdd. Reference: VMID = vdd/2 from a divider on
* the same supply, so the target is 50% whatever the supply. A five-transistor Gm-C
* integrator pushes VTN (and VTP, through a short RC) up while SEN > VMID; raised VTP and
* VTN make the outbuf's trim stage lower the duty, so the loop settles at SEN = VMID.
* DCCEN low: the integrator's tail is off and a transmission gate holds VTN and VTP at
* VMID, the neutral point of the trim legs.
.subckt dcc VDD VSS CLK DCCEN NB VTP VTN
* duty sensor: tau 5 ns (pole 200 Mrad/s, 4x above the loop's crossover); ripple 4.5 mV p-p
* at 7.75 GHz, averaged away by the integrator
Rs CLK SEN {25k*rscale}
Cs SEN VSS {0.2p*cscale}
* reference vdd/2: 0.35 uA through two equal resistors
Rd1 VDD VMID {1Meg*rscale}
Rd2 VMID VSS {1Meg*rscale}
Cd VMID VSS {1p*cscale}
* integrator: NMOS pair with PMOS mirror, 4 uA tail from NB (0.25 uA a fin at L=1u);
* gm ~60 uS into Cint with ~0.6 V/V of duty gain: crossover ~50 Mrad/s, settles in ~0.2 us
Ntail tl NB VSS VSS nmos_lvt L=1u nfin=16 ; 4 uA tail
Nen tn DCCEN tl VSS nmos_lvt L=20n nfin=4 ; tail switch, off while DCCEN is low
Nin1 dm SEN tn VSS nmos_lvt L=1u nfin=40 ; non-inverting input, 40 fins x 1u: sigma Vt 0.67 mV
Nin2 VTN VMID tn VSS nmos_lvt L=1u nfin=40 ; inverting input, matched to Nin1
Nm1 dm dm VDD VDD pmos_lvt L=1u nfin=20 ; mirror diode, sigma Vt 0.95 mV, gm below the pair's
Nm2 VTN dm VDD VDD pmos_lvt L=1u nfin=20 ; mirror output, matched to Nm1
Cint VTN VSS {0.75p*cscale}
* VTP follows VTN through 5 kOhm (1 ns), decoupled to VDD (the PMOS leg's source rail)
Rtp VTN VTP {5k*rscale}
Ctp VTP VDD {0.2p*cscale}
* disable: DCCEN low closes a transmission gate from VTN to VMID
Ninb enb DCCEN VSS VSS nmos_lvt L=20n nfin=1 ; DCCEN inverter, minimum size
Nipb enb DCCEN VDD VDD pmos_lvt L=20n nfin=1 ; DCCEN inverter, minimum size
Ntgn VTN enb VMID VSS nmos_lvt L=20n nfin=1 ; reset switch, on while DCCEN is low
Ntgp VTN DCCEN VMID VDD pmos_lvt L=20n nfin=1 ; reset switch, PMOS half
* wire load of every local net
Cw_SEN SEN VSS {0.15f*wireload*cscale}
Cw_VMID VMID VSS {0.15f*wireload*cscale}
Cw_tl tl VSS {0.15f*wireload*cscale}
Cw_tn tn VSS {0.15f*wireload*cscale}
Cw_dm dm VSS {0.15f*wireload*cscale}
Cw_enb enb VSS {0.15f*wireload*cscale}
.ends dcc
