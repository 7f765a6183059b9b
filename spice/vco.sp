* vco: 3-stage ring, lightly starved from VCTRL, with a 6-bit band bank (code 0 fastest)
.subckt vco VDD VSS VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI
* ---- ring core: n1 -> n2 -> n3 -> n1; P sources on the header rail VP, N on the footer rail VN
Nip1 n2 n1 VP VDD pmos_lvt L=40n nfin=24 ; ring stage: 2x min L against flicker; 24 fins set the top of the range at slow
Nin1 n2 n1 VN VSS nmos_lvt L=40n nfin=24 ; matched to Nip1
Nip2 n3 n2 VP VDD pmos_lvt L=40n nfin=24 ; as Nip1
Nin2 n3 n2 VN VSS nmos_lvt L=40n nfin=24 ; as Nin1
Nip3 n1 n3 VP VDD pmos_lvt L=40n nfin=24 ; as Nip1
Nin3 n1 n3 VN VSS nmos_lvt L=40n nfin=24 ; as Nin1
* ---- header VDD -> VP: base, plus binary legs on while Bk is low
Nhb VP VSS VDD VDD pmos_lvt L=40n nfin=12 ; base pull-up drive at code 63: sets the slow end with the bank
Nh0 VP B0 VDD VDD pmos_lvt L=40n nfin=1 m=1 ; header leg of bit 0: weight 1 of 63 fins, G(n) linear in the code
Nh1 VP B1 VDD VDD pmos_lvt L=40n nfin=1 m=2 ; header leg of bit 1: weight 2 of 63 fins, G(n) linear in the code
Nh2 VP B2 VDD VDD pmos_lvt L=40n nfin=1 m=4 ; header leg of bit 2: weight 4 of 63 fins, G(n) linear in the code
Nh3 VP B3 VDD VDD pmos_lvt L=40n nfin=1 m=8 ; header leg of bit 3: weight 8 of 63 fins, G(n) linear in the code
Nh4 VP B4 VDD VDD pmos_lvt L=40n nfin=1 m=16 ; header leg of bit 4: weight 16 of 63 fins, G(n) linear in the code
Nh5 VP B5 VDD VDD pmos_lvt L=40n nfin=1 m=32 ; header leg of bit 5: weight 32 of 63 fins, G(n) linear in the code
* ---- footer VN -> VSS: base, VCTRL device, binary legs on while Bk is low
Nfb VN VDD VSS VSS nmos_lvt L=40n nfin=16 ; base pull-down: keeps the ring running at VCTRL = 0
Nfv VN VCTRL VSS VSS nmos_lvt L=40n nfin=48 ; tuning: sets each band's width over VCTRL 0.2-0.5 V; 2x min L for flicker
Nf0 VN BB0 VSS VSS nmos_lvt L=800n nfin=1 m=1 ; footer leg of bit 0: weak (long L) so VCTRL's share rises only as the header's falls
Nf1 VN BB1 VSS VSS nmos_lvt L=800n nfin=1 m=2 ; footer leg of bit 1: weak (long L) so VCTRL's share rises only as the header's falls
Nf2 VN BB2 VSS VSS nmos_lvt L=800n nfin=1 m=4 ; footer leg of bit 2: weak (long L) so VCTRL's share rises only as the header's falls
Nf3 VN BB3 VSS VSS nmos_lvt L=800n nfin=1 m=8 ; footer leg of bit 3: weak (long L) so VCTRL's share rises only as the header's falls
Nf4 VN BB4 VSS VSS nmos_lvt L=800n nfin=1 m=16 ; footer leg of bit 4: weak (long L) so VCTRL's share rises only as the header's falls
Nf5 VN BB5 VSS VSS nmos_lvt L=800n nfin=1 m=32 ; footer leg of bit 5: weak (long L) so VCTRL's share rises only as the header's falls
* ---- local inverters: BBk = not Bk for the footer legs
Nbp0 BB0 B0 VDD VDD pmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbn0 BB0 B0 VSS VSS nmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbp1 BB1 B1 VDD VDD pmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbn1 BB1 B1 VSS VSS nmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbp2 BB2 B2 VDD VDD pmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbn2 BB2 B2 VSS VSS nmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbp3 BB3 B3 VDD VDD pmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbn3 BB3 B3 VSS VSS nmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbp4 BB4 B4 VDD VDD pmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbn4 BB4 B4 VSS VSS nmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbp5 BB5 B5 VDD VDD pmos_lvt L=20n nfin=1 ; static level only: minimum size
Nbn5 BB5 B5 VSS VSS nmos_lvt L=20n nfin=1 ; static level only: minimum size
* ---- fixed capacitance on each ring node
Cf1 n1 VSS {5.0f*cscale} ; 5.0 fF: less lifts code 0 further but widens the bank's first step
Cf2 n2 VSS {5.0f*cscale} ; as Cf1
Cf3 n3 VSS {5.0f*cscale} ; as Cf1
* ---- band bank, unit 0.55 fF, switch on while Bk is high
Cb10 n1 p10 {1*0.55f*cscale}
Cb11 n1 p11 {2*0.55f*cscale}
Cb12 n1 p12 {4*0.55f*cscale}
Cb13 n1 p13 {8*0.55f*cscale}
Cb14 n1 p14 {16*0.55f*cscale}
Cb15 n1 p15 {32*0.55f*cscale}
Cb20 n2 p20 {1*0.55f*cscale}
Cb21 n2 p21 {2*0.55f*cscale}
Cb22 n2 p22 {4*0.55f*cscale}
Cb23 n2 p23 {8*0.55f*cscale}
Cb24 n2 p24 {16*0.55f*cscale}
Cb25 n2 p25 {32*0.55f*cscale}
Cb30 n3 p30 {1*0.55f*cscale}
Cb31 n3 p31 {2*0.55f*cscale}
Cb32 n3 p32 {4*0.55f*cscale}
Cb33 n3 p33 {8*0.55f*cscale}
Cb34 n3 p34 {16*0.55f*cscale}
Cb35 n3 p35 {32*0.55f*cscale}
Ns10 p10 B0 VSS VSS nmos_lvt L=20n nfin=1 m=1 ; bank switch of bit 0: 1 fin a unit, so the off switches load code 0 least
Ns11 p11 B1 VSS VSS nmos_lvt L=20n nfin=1 m=2 ; as Ns10, weight 2
Ns12 p12 B2 VSS VSS nmos_lvt L=20n nfin=1 m=4 ; as Ns10, weight 4
Ns13 p13 B3 VSS VSS nmos_lvt L=20n nfin=1 m=8 ; as Ns10, weight 8
Ns14 p14 B4 VSS VSS nmos_lvt L=20n nfin=1 m=16 ; as Ns10, weight 16
Ns15 p15 B5 VSS VSS nmos_lvt L=20n nfin=1 m=32 ; as Ns10, weight 32
Ns20 p20 B0 VSS VSS nmos_lvt L=20n nfin=1 m=1 ; as Ns10, weight 1
Ns21 p21 B1 VSS VSS nmos_lvt L=20n nfin=1 m=2 ; as Ns10, weight 2
Ns22 p22 B2 VSS VSS nmos_lvt L=20n nfin=1 m=4 ; as Ns10, weight 4
Ns23 p23 B3 VSS VSS nmos_lvt L=20n nfin=1 m=8 ; as Ns10, weight 8
Ns24 p24 B4 VSS VSS nmos_lvt L=20n nfin=1 m=16 ; as Ns10, weight 16
Ns25 p25 B5 VSS VSS nmos_lvt L=20n nfin=1 m=32 ; as Ns10, weight 32
Ns30 p30 B0 VSS VSS nmos_lvt L=20n nfin=1 m=1 ; as Ns10, weight 1
Ns31 p31 B1 VSS VSS nmos_lvt L=20n nfin=1 m=2 ; as Ns10, weight 2
Ns32 p32 B2 VSS VSS nmos_lvt L=20n nfin=1 m=4 ; as Ns10, weight 4
Ns33 p33 B3 VSS VSS nmos_lvt L=20n nfin=1 m=8 ; as Ns10, weight 8
Ns34 p34 B4 VSS VSS nmos_lvt L=20n nfin=1 m=16 ; as Ns10, weight 16
Ns35 p35 B5 VSS VSS nmos_lvt L=20n nfin=1 m=32 ; as Ns10, weight 32
* ---- one equal buffer on each ring node
Nsp SMPI n1 VDD VDD pmos_lvt L=20n nfin=6 ; SMP's first stage: equal to the DVI and OBI buffers (keeps the ring symmetric)
Nsn SMPI n1 VSS VSS nmos_lvt L=20n nfin=6 ; matched to Nsp
Nsp2 SMP SMPI VDD VDD pmos_lvt L=20n nfin=24 ; SMP's second stage: drives the 96-fin sampler and its hold capacitor rail to rail
Nsn2 SMP SMPI VSS VSS nmos_lvt L=20n nfin=24 ; matched to Nsp2
Ndp DVI n2 VDD VDD pmos_lvt L=20n nfin=6 ; DVI: equal to the SMP buffer (keeps the ring symmetric)
Ndn DVI n2 VSS VSS nmos_lvt L=20n nfin=6 ; matched to Ndp
Nop OBI n3 VDD VDD pmos_lvt L=20n nfin=6 ; OBI: equal to the SMP buffer (keeps the ring symmetric)
Non OBI n3 VSS VSS nmos_lvt L=20n nfin=6 ; matched to Nop
* ---- wire load
Cw_n1 n1 VSS {0.15f*wireload*cscale}
Cw_SMPI SMPI VSS {0.15f*wireload*cscale}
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
