* autssp pump bench: bias + sscp with sscpcomp (copy 1) and without it (copy 2), each path
* enabled alone and fully steered, the control voltage swept slowly from 0.20 to 0.50 V.
* autssp/bench_pump.py puts the corner's header and the cells (with or without mismatch)
* before these lines and fills @VDD@ and @OUT@. Both copies share the same drawn mismatch
* (one subcircuit definition each), so they differ by the compensator alone.
*
* One transient from a supply ramp from 0 (no operating point: the bias must start by
* itself), then quasi-static sweeps: ramps of 0.3 V in 10 us. The displacement current into
* the control node (~0.1 pF x 0.03 V/us, ~3 nA) is below 0.01% of 40 uA, and sscpcomp's
* servo follows: at slow it read 1-2% short at 0.50 V on a 2 us ramp, where the loss is
* steepest.
*   0 - 0.1 us   supply ramp 0 -> vdd; 0 - 1 us settle, VCTRL at 0.20 V
*   1 - 11 us    up path alone (UPEN high, DNEN low, VSAM at vdd): VCTRL 0.20 -> 0.50 V
*   11 - 12 us   switch to the down path (DNEN high, UPEN low, VSAM at 0), settle
*   12 - 22 us   down path alone: VCTRL 0.50 -> 0.20 V

Vdd   VDD  0 PWL(0 0 100n @VDD@)
Vsam  VSAM 0 PWL(0 0 100n @VDD@ 11.0u @VDD@ 11.05u 0)
Vupen UPEN 0 PWL(0 0 100n @VDD@ 11.0u @VDD@ 11.05u 0)
Vdnen DNEN 0 PWL(0 0 11.0u 0 11.05u @VDD@)
* the control voltage, and one 0 V sense source into each copy's VCTRL
Vct VCT 0 PWL(0 0 100n 0.2 1u 0.2 11u 0.5 12u 0.5 22u 0.2)
Vs1 VCT VC1 0
Vs2 VCT VC2 0

* copy 1: compensated pump
Xb1 VDD 0 NB1 PB1 VREF1 VMID1 bias
Xp1 VDD 0 VSAM VREF1 UPEN DNEN VC1 NB1 PB1 UPX1 DNX1 sscp
Xc1 VDD 0 VC1 NB1 PB1 UPX1 DNX1 sscpcomp
* copy 2: the same pump without its compensator branches
Xb2 VDD 0 NB2 PB2 VREF2 VMID2 bias
Xp2 VDD 0 VSAM VREF2 UPEN DNEN VC2 NB2 PB2 UPX2 DNX2 sscp

.options method=gear reltol=1e-4 chgtol=1e-16
.control
save v(vct) i(vs1) i(vs2) v(nb1) v(pb1) v(vref1) v(nb2) v(pb2)
* Steps of up to 20 ns: the sweeps are quasi-static, and 5 ns moved no seed's mismatch by
* more than 0.0005 points at tt (signoff sim pump, commit 9853de7) for twice the CPU time.
tran 5n 22u 0 20n uic
* current that each pump pushes into its VCTRL (up: positive; down: negative)
let ip1 = -i(vs1)
let ip2 = -i(vs2)
wrdata @OUT@ v(vct) ip1 ip2
* the bias running before the sweeps (start-up from the supply ramp)
meas tran nb_run find v(nb1) at=0.9u
meas tran pb_run find v(pb1) at=0.9u
meas tran vref_run find v(vref1) at=0.9u
echo autssp_run_complete
.endc
.end
