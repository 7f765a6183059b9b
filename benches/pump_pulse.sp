* autssp pump bench, pulsed: charge per pulse into VCTRL

Vdd VDD 0 PWL(0 0 100n @VDD@)

* enable, squared by a copy of refbuf's PULSE driver
Vpn EN 0 PULSE(@VDD@ 0 1u 20p 20p 300p 4n)
@BREAKPOINTS@
Vct VCT 0 0.35

* up path alone
Vsu VCT VCU 0
Nenup ENU EN VDD VDD pmos_lvt L=20n nfin=4
Nenun ENU EN 0 0 nmos_lvt L=20n nfin=4
Cw_enu ENU 0 {1f*wireload*cscale}
Xbu VDD 0 NBU PBU VREFU VMIDU bias
Xpu VDD 0 VREFU VREFU ENU 0 VCU NBU PBU UPXU DNXU sscp
Xcu VDD 0 VCU NBU PBU UPXU DNXU sscpcomp

* down path alone
Vsd VCT VCD 0
Nendp END EN VDD VDD pmos_lvt L=20n nfin=4
Nendn END EN 0 0 nmos_lvt L=20n nfin=4
Cw_end END 0 {1f*wireload*cscale}
Xbd VDD 0 NBD PBD VREFD VMIDD bias
Xpd VDD 0 VREFD VREFD 0 END VCD NBD PBD UPXD DNXD sscp
Xcd VDD 0 VCD NBD PBD UPXD DNXD sscpcomp

.options method=gear reltol=1e-4 chgtol=1e-16
.control
save i(vsu) i(vsd) v(enu) v(nbu) v(pbu) v(vrefu)
tran 10p 1.08u 0 @TMAX@ uic
* pump currents into VCTRL
let iu = -i(vsu)
let id = -i(vsd)
wrdata @OUT@ v(enu) iu id
meas tran nb_run find v(nbu) at=0.95u
meas tran pb_run find v(pbu) at=0.95u
meas tran vref_run find v(vrefu) at=0.95u
echo autssp_run_complete
.endc
.end
