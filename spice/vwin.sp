* vwin: window comparator on VCTRL
.subckt vwin VDD VSS VCTRL REFD WINEN NB VLO VHI

* thresholds
Rla    VDD VRH {62.5k*rscale} ; 4 uA: the taps recover from WINEN's kick within two REFD cycles
Rlb    VRH VRL {50k*rscale} ; as above
Rlc    VRL VSS {62.5k*rscale} ; as above
Crh    VRH VSS {20f*cscale} ; holds the tap against the pair's kick when WINEN rises
Crl    VRL VSS {20f*cscale} ; as above

* VHI comparator, nmos pair
Nht    TH NB TS VSS nmos_lvt L=1u nfin=8 ; tail ~2 uA from the bias
Nhe    TS WINEN VSS VSS nmos_lvt L=20n nfin=2 ; enable
Nha    OH VCTRL TH VSS nmos_lvt L=400n nfin=12 ; 4800 fin-lengths a side for matching; only gates on VCTRL
Nhb    MH VRH TH VSS nmos_lvt L=400n nfin=12 ; as above
Nhm    MH MH VDD VDD pmos_lvt L=400n nfin=6 ; mirror load in strong inversion: adds little offset
Nho    OH MH VDD VDD pmos_lvt L=400n nfin=6 ; as above
Nhu    OH WINEN VDD VDD pmos_lvt L=20n nfin=1 ; disabled: OH high, VHI low

* VLO comparator, pmos pair
Nlr    PL NB LS VSS nmos_lvt L=1u nfin=8 ; reference ~2 uA from the bias
Nle    LS WINEN VSS VSS nmos_lvt L=20n nfin=2 ; enable
Nld    PL PL VDD VDD pmos_lvt L=1u nfin=8 ; mirrors it into the pmos tail
Nlu    PL WINEN VDD VDD pmos_lvt L=20n nfin=1 ; disabled: tail off
Nlt    TL PL VDD VDD pmos_lvt L=1u nfin=8 ; tail ~2 uA
Nla    ML VCTRL TL VDD pmos_lvt L=400n nfin=12 ; 4800 fin-lengths a side, as Nha; pmos because 0.25 V leaves an nmos tail no headroom
Nlb    OL VRL TL VDD pmos_lvt L=400n nfin=12 ; as above
Nlm    ML ML VSS VSS nmos_lvt L=400n nfin=6 ; mirror load, as Nhm
Nlo    OL ML VSS VSS nmos_lvt L=400n nfin=6 ; as above
Nlq    OL WINEN VDD VDD pmos_lvt L=20n nfin=1 ; disabled: OL high, VLO low

* Latch the outputs while REFD is high, so that they stand still when the logic reads them.
Nck_p  RN REFD VDD VDD pmos_lvt L=20n nfin=1 ; latch clock, inverted
Nck_n  RN REFD VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nhi_p1 HI1 OH VDD VDD pmos_lvt L=20n nfin=1 ; clocked input inverter, VHI side
Nhi_p2 HX RN HI1 VDD pmos_lvt L=20n nfin=1 ; as above
Nhi_n2 HX REFD HI2 VSS nmos_lvt L=20n nfin=1 ; as above
Nhi_n1 HI2 OH VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nhq_p  QH HX VDD VDD pmos_lvt L=20n nfin=1 ; QH follows OH
Nhq_n  QH HX VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nhf_p1 HF1 QH VDD VDD pmos_lvt L=20n nfin=1 ; clocked keeper, on while REFD is low
Nhf_p2 HX REFD HF1 VDD pmos_lvt L=20n nfin=1 ; as above
Nhf_n2 HX RN HF2 VSS nmos_lvt L=20n nfin=1 ; as above
Nhf_n1 HF2 QH VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nli_p1 LI1 OL VDD VDD pmos_lvt L=20n nfin=1 ; the same latch, VLO side
Nli_p2 LX RN LI1 VDD pmos_lvt L=20n nfin=1 ; as above
Nli_n2 LX REFD LI2 VSS nmos_lvt L=20n nfin=1 ; as above
Nli_n1 LI2 OL VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nlq_p  QL LX VDD VDD pmos_lvt L=20n nfin=1 ; as above
Nlq_n  QL LX VSS VSS nmos_lvt L=20n nfin=1 ; as above
Nlf_p1 LF1 QL VDD VDD pmos_lvt L=20n nfin=1 ; as above
Nlf_p2 LX REFD LF1 VDD pmos_lvt L=20n nfin=1 ; as above
Nlf_n2 LX RN LF2 VSS nmos_lvt L=20n nfin=1 ; as above
Nlf_n1 LF2 QL VSS VSS nmos_lvt L=20n nfin=1 ; as above
Xoh    VSS VDD QH VHI INVx1_ASAP7_75t_L
Xol    VSS VDD QL VLO INVx1_ASAP7_75t_L

Cw_vrh VRH VSS {0.15f*wireload*cscale}
Cw_vrl VRL VSS {0.15f*wireload*cscale}
Cw_th  TH  VSS {0.15f*wireload*cscale}
Cw_ts  TS  VSS {0.15f*wireload*cscale}
Cw_mh  MH  VSS {0.15f*wireload*cscale}
Cw_oh  OH  VSS {0.15f*wireload*cscale}
Cw_pl  PL  VSS {0.15f*wireload*cscale}
Cw_ls  LS  VSS {0.15f*wireload*cscale}
Cw_tl  TL  VSS {0.15f*wireload*cscale}
Cw_ml  ML  VSS {0.15f*wireload*cscale}
Cw_ol  OL  VSS {0.15f*wireload*cscale}
Cw_rn  RN  VSS {0.15f*wireload*cscale}
Cw_hi1 HI1 VSS {0.15f*wireload*cscale}
Cw_hi2 HI2 VSS {0.15f*wireload*cscale}
Cw_hx  HX  VSS {0.15f*wireload*cscale}
Cw_hf1 HF1 VSS {0.15f*wireload*cscale}
Cw_hf2 HF2 VSS {0.15f*wireload*cscale}
Cw_qh  QH  VSS {0.15f*wireload*cscale}
Cw_li1 LI1 VSS {0.15f*wireload*cscale}
Cw_li2 LI2 VSS {0.15f*wireload*cscale}
Cw_lx  LX  VSS {0.15f*wireload*cscale}
Cw_lf1 LF1 VSS {0.15f*wireload*cscale}
Cw_lf2 LF2 VSS {0.15f*wireload*cscale}
Cw_ql  QL  VSS {0.15f*wireload*cscale}
.ends vwin
