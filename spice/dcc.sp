* dcc: autssp duty-cycle corrector
.subckt dcc VDD VSS CLK DCCEN NB VTP VTN
* duty sensor, two sections: SEN = duty * vdd
Rs1 CLK S1 {20k*rscale} ; 0.2 ns with Cs1; ripple on S1 60-140 mV p-p
Cs1 S1 VSS {10f*cscale}
Rs2 S1 SEN {20k*rscale} ; 0.2 ns into the pair's gate: ripple on SEN 20-50 mV p-p
* reference vdd/2
Rd1 VDD VMID {1Meg*rscale}
Rd2 VMID VSS {1Meg*rscale}
Cd VMID VSS {1p*cscale}
* integrator against VMID
Ntail tl NB VSS VSS nmos_lvt L=1u nfin=32 ; 8 uA at 0.24 uA a fin: gm for a 2-5 ns settling
Nen tn DCCEN tl VSS nmos_lvt L=20n nfin=4 ; tail switch, off while DCCEN is low
Nin1 dm SEN tn VSS nmos_lvt L=250n nfin=24 ; sigma Vt 1.7 mV; about 9 fF of gate, a small share of the sensor's delay
Nin2 VTN VMID tn VSS nmos_lvt L=250n nfin=24 ; matched to Nin1
Nm1 dm dm VDD VDD pmos_lvt L=500n nfin=10 ; L=500n: DC gain about 60 with the pair
Nm2 VTN dm VDD VDD pmos_lvt L=500n nfin=10 ; matched to Nm1
Cint VTN VSS {40f*cscale} ; with Ctp, the integrator's capacitance
* VTP follows VTN, decoupled to VDD (the PMOS leg's source rail)
Rtp VTN VTP {5k*rscale}
Ctp VTP VDD {15f*cscale}
* disable: DCCEN low holds VTN at VMID
Ninb enb DCCEN VSS VSS nmos_lvt L=20n nfin=1
Nipb enb DCCEN VDD VDD pmos_lvt L=20n nfin=1
Ntgn VTN enb VMID VSS nmos_lvt L=20n nfin=1
Ntgp VTN DCCEN VMID VDD pmos_lvt L=20n nfin=1
* wire load of every local net
Cw_S1 S1 VSS {0.15f*wireload*cscale}
Cw_SEN SEN VSS {0.15f*wireload*cscale}
Cw_VMID VMID VSS {0.15f*wireload*cscale}
Cw_tl tl VSS {0.15f*wireload*cscale}
Cw_tn tn VSS {0.15f*wireload*cscale}
Cw_dm dm VSS {0.15f*wireload*cscale}
Cw_enb enb VSS {0.15f*wireload*cscale}
.ends dcc
