* vco: autssp oscillator, FIRST CUT (sizes under study; ports final).
* Ports: VDD VSS VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI. Band code 0 fastest, 63 slowest.
.subckt vco VDD VSS VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI
* ring core
Nip1 n2 n1 VP VDD pmos_lvt L=40n nfin=8
Nin1 n2 n1 VN VSS nmos_lvt L=40n nfin=8
Nip2 n3 n2 VP VDD pmos_lvt L=40n nfin=8
Nin2 n3 n2 VN VSS nmos_lvt L=40n nfin=8
Nip3 n1 n3 VP VDD pmos_lvt L=40n nfin=8
Nin3 n1 n3 VN VSS nmos_lvt L=40n nfin=8
* header / footer
Nhb VP VSS VDD VDD pmos_lvt L=40n nfin=16
Nfb VN VDD VSS VSS nmos_lvt L=40n nfin=16
Nfv VN VCTRL VSS VSS nmos_lvt L=40n nfin=4
Nh0 VP B0 VDD VDD pmos_lvt L=40n nfin=1 m=1
Nh1 VP B1 VDD VDD pmos_lvt L=40n nfin=1 m=2
Nh2 VP B2 VDD VDD pmos_lvt L=40n nfin=1 m=4
Nh3 VP B3 VDD VDD pmos_lvt L=40n nfin=1 m=8
Nh4 VP B4 VDD VDD pmos_lvt L=40n nfin=1 m=16
Nh5 VP B5 VDD VDD pmos_lvt L=40n nfin=1 m=32
Nf0 VN BB0 VSS VSS nmos_lvt L=40n nfin=1 m=1
Nf1 VN BB1 VSS VSS nmos_lvt L=40n nfin=1 m=2
Nf2 VN BB2 VSS VSS nmos_lvt L=40n nfin=1 m=4
Nf3 VN BB3 VSS VSS nmos_lvt L=40n nfin=1 m=8
Nf4 VN BB4 VSS VSS nmos_lvt L=40n nfin=1 m=16
Nf5 VN BB5 VSS VSS nmos_lvt L=40n nfin=1 m=32
* bit inverters
Nbp0 BB0 B0 VDD VDD pmos_lvt L=20n nfin=1
Nbn0 BB0 B0 VSS VSS nmos_lvt L=20n nfin=1
Nbp1 BB1 B1 VDD VDD pmos_lvt L=20n nfin=1
Nbn1 BB1 B1 VSS VSS nmos_lvt L=20n nfin=1
Nbp2 BB2 B2 VDD VDD pmos_lvt L=20n nfin=1
Nbn2 BB2 B2 VSS VSS nmos_lvt L=20n nfin=1
Nbp3 BB3 B3 VDD VDD pmos_lvt L=20n nfin=1
Nbn3 BB3 B3 VSS VSS nmos_lvt L=20n nfin=1
Nbp4 BB4 B4 VDD VDD pmos_lvt L=20n nfin=1
Nbn4 BB4 B4 VSS VSS nmos_lvt L=20n nfin=1
Nbp5 BB5 B5 VDD VDD pmos_lvt L=20n nfin=1
Nbn5 BB5 B5 VSS VSS nmos_lvt L=20n nfin=1
* fixed node caps
Cf1 n1 VSS {10f*cscale}
Cf2 n2 VSS {10f*cscale}
Cf3 n3 VSS {10f*cscale}
* bank: node - C - plate - switch(Bk) - VSS
Cb10 n1 p10 {1*0.3f*cscale}
Cb11 n1 p11 {2*0.3f*cscale}
Cb12 n1 p12 {4*0.3f*cscale}
Cb13 n1 p13 {8*0.3f*cscale}
Cb14 n1 p14 {16*0.3f*cscale}
Cb15 n1 p15 {32*0.3f*cscale}
Cb20 n2 p20 {1*0.3f*cscale}
Cb21 n2 p21 {2*0.3f*cscale}
Cb22 n2 p22 {4*0.3f*cscale}
Cb23 n2 p23 {8*0.3f*cscale}
Cb24 n2 p24 {16*0.3f*cscale}
Cb25 n2 p25 {32*0.3f*cscale}
Cb30 n3 p30 {1*0.3f*cscale}
Cb31 n3 p31 {2*0.3f*cscale}
Cb32 n3 p32 {4*0.3f*cscale}
Cb33 n3 p33 {8*0.3f*cscale}
Cb34 n3 p34 {16*0.3f*cscale}
Cb35 n3 p35 {32*0.3f*cscale}
Ns10 p10 B0 VSS VSS nmos_lvt L=20n nfin=1 m=1
Ns11 p11 B1 VSS VSS nmos_lvt L=20n nfin=1 m=2
Ns12 p12 B2 VSS VSS nmos_lvt L=20n nfin=1 m=4
Ns13 p13 B3 VSS VSS nmos_lvt L=20n nfin=1 m=8
Ns14 p14 B4 VSS VSS nmos_lvt L=20n nfin=1 m=16
Ns15 p15 B5 VSS VSS nmos_lvt L=20n nfin=1 m=32
Ns20 p20 B0 VSS VSS nmos_lvt L=20n nfin=1 m=1
Ns21 p21 B1 VSS VSS nmos_lvt L=20n nfin=1 m=2
Ns22 p22 B2 VSS VSS nmos_lvt L=20n nfin=1 m=4
Ns23 p23 B3 VSS VSS nmos_lvt L=20n nfin=1 m=8
Ns24 p24 B4 VSS VSS nmos_lvt L=20n nfin=1 m=16
Ns25 p25 B5 VSS VSS nmos_lvt L=20n nfin=1 m=32
Ns30 p30 B0 VSS VSS nmos_lvt L=20n nfin=1 m=1
Ns31 p31 B1 VSS VSS nmos_lvt L=20n nfin=1 m=2
Ns32 p32 B2 VSS VSS nmos_lvt L=20n nfin=1 m=4
Ns33 p33 B3 VSS VSS nmos_lvt L=20n nfin=1 m=8
Ns34 p34 B4 VSS VSS nmos_lvt L=20n nfin=1 m=16
Ns35 p35 B5 VSS VSS nmos_lvt L=20n nfin=1 m=32
* buffers
Nsp SMP n1 VDD VDD pmos_lvt L=20n nfin=4
Nsn SMP n1 VSS VSS nmos_lvt L=20n nfin=4
Ndp DVI n2 VDD VDD pmos_lvt L=20n nfin=4
Ndn DVI n2 VSS VSS nmos_lvt L=20n nfin=4
Nop OBI n3 VDD VDD pmos_lvt L=20n nfin=4
Non OBI n3 VSS VSS nmos_lvt L=20n nfin=4
* wire load of every local net
Cw_n1 n1 VSS {0.15f*wireload*cscale}
Cw_n2 n2 VSS {0.15f*wireload*cscale}
Cw_n3 n3 VSS {0.15f*wireload*cscale}
Cw_VP VP VSS {0.15f*wireload*cscale}
Cw_VN VN VSS {0.15f*wireload*cscale}
Cw_BB0 BB0 VSS {0.15f*wireload*cscale}
Cw_BB1 BB1 VSS {0.15f*wireload*cscale}
Cw_BB2 BB2 VSS {0.15f*wireload*cscale}
Cw_BB3 BB3 VSS {0.15f*wireload*cscale}
Cw_BB4 BB4 VSS {0.15f*wireload*cscale}
Cw_BB5 BB5 VSS {0.15f*wireload*cscale}
Cw_p10 p10 VSS {0.15f*wireload*cscale}
Cw_p11 p11 VSS {0.15f*wireload*cscale}
Cw_p12 p12 VSS {0.15f*wireload*cscale}
Cw_p13 p13 VSS {0.15f*wireload*cscale}
Cw_p14 p14 VSS {0.15f*wireload*cscale}
Cw_p15 p15 VSS {0.15f*wireload*cscale}
Cw_p20 p20 VSS {0.15f*wireload*cscale}
Cw_p21 p21 VSS {0.15f*wireload*cscale}
Cw_p22 p22 VSS {0.15f*wireload*cscale}
Cw_p23 p23 VSS {0.15f*wireload*cscale}
Cw_p24 p24 VSS {0.15f*wireload*cscale}
Cw_p25 p25 VSS {0.15f*wireload*cscale}
Cw_p30 p30 VSS {0.15f*wireload*cscale}
Cw_p31 p31 VSS {0.15f*wireload*cscale}
Cw_p32 p32 VSS {0.15f*wireload*cscale}
Cw_p33 p33 VSS {0.15f*wireload*cscale}
Cw_p34 p34 VSS {0.15f*wireload*cscale}
Cw_p35 p35 VSS {0.15f*wireload*cscale}
.ends vco
