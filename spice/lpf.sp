* lpf: second-order loop filter with the precharge T-switches
.subckt lpf VDD VSS VCTRL VMID HOLD HOLDB
* --- filter
R1  VCTRL VC1 {1.3k*rscale} ; zero at 2.45 MHz with C1
C1  VC1   VSS {50p*cscale}  ; integrating capacitor
C2  VCTRL VSS {2.5p*cscale} ; C1/20: pole at 51 MHz
* --- T-switch, nmos half: inner devices on VCTRL and VC1, outer to VMID, mid node MN
Nin_nc MN HOLD VCTRL VSS nmos_lvt L=20n nfin=16 ; inner, on VCTRL: only C2 behind it
Nin_n1 MN HOLD VC1   VSS nmos_lvt L=20n nfin=256 ; inner, on C1: carries the precharge
Nou_n  MN HOLD VMID  VSS nmos_lvt L=20n nfin=320 ; outer: both branches; its leakage only loads MN
Npu_mn MN HOLD VDD   VDD pmos_lvt L=20n nfin=1  ; off: MN to VDD, inner nmos at Vgs<=-0.2 V
* --- T-switch, pmos half, mid node MP
Nin_pc MP HOLDB VCTRL VDD pmos_lvt L=20n nfin=8 ; inner, on VCTRL: only C2 behind it
Nin_p1 MP HOLDB VC1   VDD pmos_lvt L=20n nfin=16 ; inner, on C1: pmos leaks most, kept at 16
Nou_p  MP HOLDB VMID  VDD pmos_lvt L=20n nfin=160 ; outer: both branches, with Nou_n
Npd_mp MP HOLDB VSS   VSS nmos_lvt L=20n nfin=1  ; off: MP to VSS, inner pmos at Vsg<=-0.17 V
Cw_vc1 VC1 VSS {0.15f*wireload*cscale}
Cw_mn  MN  VSS {0.15f*wireload*cscale}
Cw_mp  MP  VSS {0.15f*wireload*cscale}
.ends lpf
