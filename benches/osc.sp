* autssp osc bench: the vco with each output loaded by its next stage

Vdd VDD 0 {vdd}
* control voltage and band bits
Vctrl VCTRL 0 {vc}
Vb0 B0 0 {b0*vdd}
Vb1 B1 0 {b1*vdd}
Vb2 B2 0 {b2*vdd}
Vb3 B3 0 {b3*vdd}
Vb4 B4 0 {b4*vdd}
Vb5 B5 0 {b5*vdd}

Xvco VDD 0 VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco
* route between blocks
Cw_smp SMP 0 {1f*wireload*cscale}
Cw_dvi DVI 0 {1f*wireload*cscale}
Cw_obi OBI 0 {1f*wireload*cscale}

* SMP into the sampler, tracking
Xsam VDD 0 SMP VDD 0 VSAM sampler
* DVI into the first divider cell, dividing by 2
Xdiv VDD 0 DVI 0 VDD FOUT MODOUT div23
* The cell's outputs carry the next cell's route, because bare outputs switch within one
* step and stop the run at a NaN iterate.
Cw_fout FOUT 0 {1f*wireload*cscale}
Cw_modout MODOUT 0 {1f*wireload*cscale}
* OBI into the output buffer at a neutral trim, then the lane's load
Vtrim VTRIM 0 {vdd/2}
Xob VDD 0 OBI VTRIM VTRIM CLK outbuf
Cclk CLK 0 {3f*wireload*cscale}
Xld1 0 VDD CLK LD1 INVx3_ASAP7_75t_L
Xld2 0 VDD LD1 LD2 INVx8_ASAP7_75t_L
Cld LD2 0 {10f*cscale}

* No operating point, because it is singular in the band bank. The inverted band bits
* start at their static levels, because their minimum inverters charge the footer legs'
* gates slowly.
.ic v(xvco.n1)=0 v(xvco.bb0)={(1-b0)*vdd} v(xvco.bb1)={(1-b1)*vdd} v(xvco.bb2)={(1-b2)*vdd}
+ v(xvco.bb3)={(1-b3)*vdd} v(xvco.bb4)={(1-b4)*vdd} v(xvco.bb5)={(1-b5)*vdd}
* 10 GOhm shunts for the bank's floating plates
.options rshunt=1e10
