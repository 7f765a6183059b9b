* lockdet: auto-zeroed lock detector on the held VSAM
.subckt lockdet VDD VSS VSAM VREF REFD NB VSOK

* strobe timing from REFD
Nrd_p  RB REFD VDD VDD pmos_lvt L=20n nfin=1 ; drives the first RC only
Nrd_n  RB REFD VSS VSS nmos_lvt L=20n nfin=1 ; as above
Rd1    RB DA {60k*rscale} ; switch closes after PULSE has ended at every corner
Cd1    DA VSS {12f*cscale} ; as above
Nd1_p  D1 DA VDD VDD pmos_lvt L=20n nfin=1 ; slow input ramp: one fin keeps the crowbar small
Nd1_n  D1 DA VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nd1b_p D1B D1 VDD VDD pmos_lvt L=20n nfin=1 ; minimum
Nd1b_n D1B D1 VSS VSS nmos_lvt L=20n nfin=1 ; minimum
Rd2    D1B DB {30k*rscale} ; compare window, latched well before the sampler tracks
Cd2    DB VSS {12f*cscale} ; as above
Nd2_p  D2 DB VDD VDD pmos_lvt L=20n nfin=1 ; slow input ramp, as Nd1_p
Nd2_n  D2 DB VSS VSS nmos_lvt L=20n nfin=1 ; as above

* window W = D1 and not D2, its late copy WL, auto-zero AZ = not (W or WL)
Nw_p1  WX D1B VDD VDD pmos_lvt L=20n nfin=2 ; NOR2 series pull-up, twice the fins
Nw_p2  W D2 WX VDD pmos_lvt L=20n nfin=2 ; as above
Nw_n1  W D1B VSS VSS nmos_lvt L=20n nfin=1 ; minimum
Nw_n2  W D2 VSS VSS nmos_lvt L=20n nfin=1 ; minimum
Nwb_p  WB W VDD VDD pmos_lvt L=20n nfin=1 ; two gates of delay: the input switch closes after AZ opens
Nwb_n  WB W VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nwl_p  WL WB VDD VDD pmos_lvt L=20n nfin=1 ; as above
Nwl_n  WL WB VSS VSS nmos_lvt L=20n nfin=1 ; as above
Naz_p1 AX W VDD VDD pmos_lvt L=20n nfin=2 ; NOR2 series pull-up
Naz_p2 AZ WL AX VDD pmos_lvt L=20n nfin=2 ; as above
Naz_n1 AZ W VSS VSS nmos_lvt L=20n nfin=1 ; AZ falls one gate after W rises
Naz_n2 AZ WL VSS VSS nmos_lvt L=20n nfin=1 ; AZ rises only after WL has opened the input switch
Nazb_p AZB AZ VDD VDD pmos_lvt L=20n nfin=1 ; minimum
Nazb_n AZB AZ VSS VSS nmos_lvt L=20n nfin=1 ; minimum

* sampling of the held value
Nin    VSAM WL LP VSS nmos_lvt L=20n nfin=1 ; only device on VSAM, off until PULSE has ended; an nmos is enough since VSAM above ~0.4 V reads high anyway
Nrs    LP AZ VSS VSS nmos_lvt L=20n nfin=1 ; left plate to VSS while auto-zeroing
Cx     LP G {1f*cscale} ; input capacitor
* threshold about VREF Cq / Cx
Nq_p   QP AZB VREF VDD pmos_lvt L=20n nfin=1 ; Cq's plate at VREF while auto-zeroing
Nq_n   QP AZB VSS VSS nmos_lvt L=20n nfin=1 ; and at 0 while comparing
Cq     QP G {0.193f*cscale} ; threshold ratio, trimmed by simulation at tt

* gain stages, the first auto-zeroed
Na1_p  O1 G VDD VDD pmos_lvt L=40n nfin=1 ; longer channel for gain; biased at its own trip point while auto-zeroing
Na1_n  O1 G S1 VSS nmos_lvt L=40n nfin=1 ; as above
Na1_t  S1 NB VSS VSS nmos_lvt L=1u nfin=32 ; tail from the bias: bounds the stage current over corners, yet settles it within the window
Naz_tn G AZ O1 VSS nmos_lvt L=20n nfin=1 ; auto-zero switch: a pass gate, so the two channel charges partly cancel
Naz_tp G AZB O1 VDD pmos_lvt L=20n nfin=1 ; as above
Na2_p  O2 O1 VDD VDD pmos_lvt L=40n nfin=1 ; its trip-point spread, divided by the first gain, is the main offset left
Na2_n  O2 O1 VSS VSS nmos_lvt L=40n nfin=1 ; as above
Na3_p  O3 O2 VDD VDD pmos_lvt L=20n nfin=1 ; squares the edge for the latch
Na3_n  O3 O2 VSS VSS nmos_lvt L=20n nfin=1 ; as above

* latch, transparent while W is high: holds the result until the next window
Nlk_p  WN W VDD VDD pmos_lvt L=20n nfin=1 ; latch clock, inverted
Nlk_n  WN W VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nli_p1 LI1 O3 VDD VDD pmos_lvt L=20n nfin=1 ; clocked input inverter
Nli_p2 LX WN LI1 VDD pmos_lvt L=20n nfin=1 ; as above
Nli_n2 LX W LI2 VSS nmos_lvt L=20n nfin=1 ; as above
Nli_n1 LI2 O3 VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nlq_p  LQ LX VDD VDD pmos_lvt L=20n nfin=1 ; LQ follows O3
Nlq_n  LQ LX VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nlf_p1 LF1 LQ VDD VDD pmos_lvt L=20n nfin=1 ; clocked keeper, on while W is low
Nlf_p2 LX W LF1 VDD pmos_lvt L=20n nfin=1 ; as above
Nlf_n2 LX WN LF2 VSS nmos_lvt L=20n nfin=1 ; as above
Nlf_n1 LF2 LQ VSS VSS nmos_lvt L=20n nfin=1 ; as above
Xout   VSS VDD LQ VSOK INVx1_ASAP7_75t_L

Cw_rb  RB  VSS {0.15f*wireload*cscale}
Cw_da  DA  VSS {0.15f*wireload*cscale}
Cw_d1  D1  VSS {0.15f*wireload*cscale}
Cw_d1b D1B VSS {0.15f*wireload*cscale}
Cw_db  DB  VSS {0.15f*wireload*cscale}
Cw_d2  D2  VSS {0.15f*wireload*cscale}
Cw_wx  WX  VSS {0.15f*wireload*cscale}
Cw_w   W   VSS {0.15f*wireload*cscale}
Cw_wb  WB  VSS {0.15f*wireload*cscale}
Cw_wl  WL  VSS {0.15f*wireload*cscale}
Cw_ax  AX  VSS {0.15f*wireload*cscale}
Cw_az  AZ  VSS {0.15f*wireload*cscale}
Cw_azb AZB VSS {0.15f*wireload*cscale}
Cw_lp  LP  VSS {0.15f*wireload*cscale}
Cw_qp  QP  VSS {0.15f*wireload*cscale}
Cw_g   G   VSS {0.15f*wireload*cscale}
Cw_s1  S1  VSS {0.15f*wireload*cscale}
Cw_o1  O1  VSS {0.15f*wireload*cscale}
Cw_o2  O2  VSS {0.15f*wireload*cscale}
Cw_o3  O3  VSS {0.15f*wireload*cscale}
Cw_wn  WN  VSS {0.15f*wireload*cscale}
Cw_li1 LI1 VSS {0.15f*wireload*cscale}
Cw_li2 LI2 VSS {0.15f*wireload*cscale}
Cw_lx  LX  VSS {0.15f*wireload*cscale}
Cw_lf1 LF1 VSS {0.15f*wireload*cscale}
Cw_lf2 LF2 VSS {0.15f*wireload*cscale}
Cw_lq  LQ  VSS {0.15f*wireload*cscale}
.ends lockdet
