* autssp osc bench: the vco with each output loaded by its next stage.
* autssp/bench_osc.py puts the corner's header, the leaf cells (vco, sampler, div23, outbuf)
* and the kit's load cells before these lines, then a .control block that steps the band
* bits and VCTRL, runs a short transient for each point and measures the period on SMP.

Vdd VDD 0 {vdd}
* control voltage and band bits B5..B0 (full-swing DC levels; the .control block alters them)
Vctrl VCTRL 0 0.35
Vb0 B0 0 0
Vb1 B1 0 0
Vb2 B2 0 0
Vb3 B3 0 0
Vb4 B4 0 0
Vb5 B5 0 0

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

* start-up kick: node n1 of the ring held low for the operating point, then released
.ic v(xvco.n1)=0
.options method=trap
* 10 GOhm from every node to ground (70 pA at vdd: nothing here leaks-sensitive) gives the
* bank's floating capacitor plates a DC path; without it, trap stopped with "timestep too
* small" at node xvco.n2 at 2.5 ps steps (docs/notes/vco-bench-timestep.md)
.options rshunt=1e10
