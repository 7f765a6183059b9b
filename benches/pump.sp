* autssp pump bench: bias + sscp with sscpcomp (copy 1) and without it (copy 2), DC sweeps
* of the control voltage from 0.20 to 0.50 V, each path enabled alone and fully steered.
* autssp/bench_pump.py puts the corner's header and the cells (with or without mismatch)
* before these lines and fills @VDD@, @UP@ and @DN@. Both copies share the same drawn
* mismatch (one subcircuit definition each), so they differ by the compensator alone.

Vdd   VDD  0 {vdd}
* up path alone: UPEN high, DNEN low, VSAM at vdd steers the whole up current to VCTRL
Vsam  VSAM 0 {vdd}
Vupen UPEN 0 {vdd}
Vdnen DNEN 0 0
* the control voltage, and one 0 V sense source into each copy's VCTRL
Vct VCT 0 0.35
Vs1 VCT VC1 0
Vs2 VCT VC2 0

* copy 1: compensated pump
Xb1 VDD 0 NB1 PB1 VREF1 VMID1 bias
Xp1 VDD 0 VSAM VREF1 UPEN DNEN VC1 NB1 PB1 UPX1 DNX1 sscp
Xc1 VDD 0 VC1 NB1 PB1 UPX1 DNX1 sscpcomp
* copy 2: the same pump without its compensator branches
Xb2 VDD 0 NB2 PB2 VREF2 VMID2 bias
Xp2 VDD 0 VSAM VREF2 UPEN DNEN VC2 NB2 PB2 UPX2 DNX2 sscp

.control
* Iup: current that each pump pushes into VCTRL
dc Vct 0.20 0.50 0.01
let iup1 = -i(vs1)
let iup2 = -i(vs2)
wrdata @UP@ iup1 iup2
* Idn: down path alone (DNEN high, UPEN low), VSAM at 0 steers it all from VCTRL
alter vsam = 0
alter vupen = 0
alter vdnen = @VDD@
dc Vct 0.20 0.50 0.01
let idn1 = i(vs1)
let idn2 = i(vs2)
wrdata @DN@ idn1 idn2
echo autssp_run_complete
.endc
.end
