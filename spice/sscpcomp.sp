* sscpcomp: compensator branches of the sub-sampling pump (after Barpour et al., "A fully
* integrated fractional-N frequency synthesizer in 180 nm CMOS technology for the ISM
* frequency band", title in translation, sections 3-4).
* Ports: VDD VSS VCTRL NB PB UPX DNX
* Up compensator: Ncun, gate VCTRL, conducts once VCTRL passes its threshold; the PMOS
* mirror Ncud/Ncum adds that current to the up summing node UPX (the up source loses
* current as VCTRL rises). Down compensator: Ncdp, gate VCTRL, conducts more as VCTRL
* falls; the NMOS mirror Ncdd/Ncdm adds that current to the down summing node DNX.
.subckt sscpcomp VDD VSS VCTRL NB PB UPX DNX
* ---- up compensator ----
Ncun CA VCTRL VSS VSS nmos_lvt L=2u nfin=1 ; long and narrow: sub-threshold over most of the range, grows as VCTRL rises
Ncud CA CA VDD VDD pmos_lvt L=1u nfin=8 ; mirror input
Ncum UPX CA VDD VDD pmos_lvt L=1u nfin=8 ; 1:1 into UPX
* ---- down compensator ----
Ncdp CB VCTRL VDD VDD pmos_lvt L=2u nfin=1 ; long and narrow: grows as VCTRL falls
Ncdd CB CB VSS VSS nmos_lvt L=1u nfin=8 ; mirror input
Ncdm DNX CB VSS VSS nmos_lvt L=1u nfin=8 ; 1:1 into DNX
Cw_CA CA VSS {0.15f*wireload*cscale}
Cw_CB CB VSS {0.15f*wireload*cscale}
.ends sscpcomp
