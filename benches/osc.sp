* autssp osc bench: the vco with each output loaded by its next stage.
* autssp/bench_osc.py puts the corner's header, the leaf cells (vco, sampler, div23, outbuf)
* and the kit's load cells before these lines, sets the band bits and VCTRL of one point
* (.param b0..b5, vc), the integration method and the time step, then runs one transient.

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
* The cell's outputs carry the route of the next cell's nets. Bare, they switch within one
* step, and the kit's model stops the run at a NaN iterate.
Cw_fout FOUT 0 {1f*wireload*cscale}
Cw_modout MODOUT 0 {1f*wireload*cscale}
* OBI -> output buffer with a neutral trim (VTP = VTN = vdd/2), then the lane's load:
* 3 fF of route, kit INVx3, kit INVx8, 10 fF
Vtrim VTRIM 0 {vdd/2}
Xob VDD 0 OBI VTRIM VTRIM CLK outbuf
Cclk CLK 0 {3f*wireload*cscale}
Xld1 0 VDD CLK LD1 INVx3_ASAP7_75t_L
Xld2 0 VDD LD1 LD2 INVx8_ASAP7_75t_L
Cld LD2 0 {10f*cscale}

* start-up without an operating point, which passes through singular matrices in the band
* bank (doc/notes/osc-operating-point.md). The ring starts by itself from 0 V. The inverted
* band bits start at their static levels, because their minimum inverters take about 2 ns
* to charge the footer legs' gates (doc/notes/blocks-osc-bank-start.md).
.ic v(xvco.n1)=0 v(xvco.bb0)={(1-b0)*vdd} v(xvco.bb1)={(1-b1)*vdd} v(xvco.bb2)={(1-b2)*vdd}
+ v(xvco.bb3)={(1-b3)*vdd} v(xvco.bb4)={(1-b4)*vdd} v(xvco.bb5)={(1-b5)*vdd}
* rshunt: 10 GOhm from every node to ground (70 pA at vdd) for the bank's floating plates
.options rshunt=1e10
