* autssp osc bench: the vco with each output loaded by its next stage.
* autssp/bench_osc.py puts the corner's header, the leaf cells (vco, sampler, div23, outbuf)
* and the kit's load cells before these lines, sets the band bits and VCTRL of one point
* (.param b0..b5, vc) and the integration settings, then runs one transient and measures
* the period on SMP.

Vdd VDD 0 {vdd}
* control voltage and band bits B5..B0 (full-swing DC levels)
Vctrl VCTRL 0 {vc}
Vb0 B0 0 {b0*vdd}
Vb1 B1 0 {b1*vdd}
Vb2 B2 0 {b2*vdd}
Vb3 B3 0 {b3*vdd}
Vb4 B4 0 {b4*vdd}
Vb5 B5 0 {b5*vdd}

Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco
* route between blocks, as in the core: 1 fF a net
Cw_smp SMP 0 {1f*wireload*cscale}
Cw_dvi DVI 0 {1f*wireload*cscale}
Cw_obi OBI 0 {1f*wireload*cscale}

* SMP -> sampler, tracking (CKS high, CKSB low), its hold capacitor on VSAM
Xsam VDD 0 SMP VDD 0 VSAM sampler
* DVI -> the first TSPC 2/3 cell of the divider, dividing by 2 (P low, MODIN high)
Xdiv VDD 0 DVI 0 VDD FOUT MODOUT div23
* OBI -> output buffer with a neutral trim (VTP = VTN = vdd/2), then the lane's load:
* 3 fF of route, kit INVx3, kit INVx8, 10 fF
Vtrim VTRIM 0 {vdd/2}
Xob VDD 0 OBI VTRIM VTRIM CLK outbuf
Cclk CLK 0 {3f*wireload*cscale}
Xld1 0 VDD CLK LD1 INVx3_ASAP7_75t_L
Xld2 0 VDD LD1 LD2 INVx8_ASAP7_75t_L
Cld LD2 0 {10f*cscale}

* start-up: no operating point (uic): every node starts at 0 V and the ring starts by itself.
* The operating point passed through singular matrices at the band bank's nodes at some
* codes (doc/notes/osc-operating-point.md), and the project refuses every such run.
.ic v(xvco.n1)=0
* rshunt: 10 GOhm from every node to ground (70 pA at vdd) for the bank's floating plates.
* The method, step cap and charge tolerance come with the point (autssp/bench_osc.py): the
* kit's model stops some runs with "timestep too small ... node xvco.n2" under one setting
* and not another (doc/notes/vco-bench-timestep.md), so a stopped run is repeated under
* the next setting of a fixed list; a point that stops under all of them fails the bench.
.options rshunt=1e10
