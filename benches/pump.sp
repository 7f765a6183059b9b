* autssp pump bench: static up and down currents over VCTRL

Vdd   VDD  0 PWL(0 0 100n @VDD@)
Vsam  VSAM 0 PWL(0 0 100n @VDD@ 11.0u @VDD@ 11.05u 0)
Vupen UPEN 0 PWL(0 0 100n @VDD@ 11.0u @VDD@ 11.05u 0)
Vdnen DNEN 0 PWL(0 0 11.0u 0 11.05u @VDD@)
* control voltage and sense sources
Vct VCT 0 PWL(0 0 100n 0.2 1u 0.2 11u 0.5 12u 0.5 22u 0.2)
Vs1 VCT VC1 0
Vs2 VCT VC2 0

* copy 1: compensated pump
Xb1 VDD 0 NB1 PB1 VREF1 VMID1 bias
Xp1 VDD 0 VSAM VREF1 UPEN DNEN VC1 NB1 PB1 UPX1 DNX1 sscp
Xc1 VDD 0 VC1 NB1 PB1 UPX1 DNX1 sscpcomp
* copy 2: uncompensated pump
Xb2 VDD 0 NB2 PB2 VREF2 VMID2 bias
Xp2 VDD 0 VSAM VREF2 UPEN DNEN VC2 NB2 PB2 UPX2 DNX2 sscp

.options method=gear reltol=1e-4 chgtol=1e-16
.control
save v(vct) i(vs1) i(vs2) v(nb1) v(pb1) v(vref1) v(nb2) v(pb2)
* steps of up to 20 ns on the quasi-static sweeps
tran 5n 22u 0 20n uic
* pump currents into VCTRL
let ip1 = -i(vs1)
let ip2 = -i(vs2)
wrdata @OUT@ v(vct) ip1 ip2
* bias levels before the sweeps
meas tran nb_run find v(nb1) at=0.9u
meas tran pb_run find v(pb1) at=0.9u
meas tran vref_run find v(vref1) at=0.9u
echo autssp_run_complete
.endc
.end
