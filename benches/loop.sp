* autssp loop bench: the core on transistors at N = 31

* ---- supply, shared with the load ----
Vdd VDD 0 {vdd}

* ---- reference: 30 ps edges (10-90%), 1 kOhm, 5 fF of route ----
Vrefsrc REFSRC 0 PULSE(0 {vdd} {tref0} 37.5p 37.5p {2n-37.5p} {tper})
Rsrc REFSRC REF_IN 1k
Croute REF_IN 0 {5f*cscale}

Xcore VDD 0 REF_IN CLK_OUT B0 B1 B2 B3 B4 B5 P0 P1 P2 P3 HOLD HOLDB FLLEN DZW SSEN FLLCLR
+ DCCEN FLLACT WINEN REFD DIV VLO VHI VSOK autssp_core

* ---- lane clock driver load ----
Cclk CLK_OUT 0 {3f*wireload*cscale}
Xld1 0 VDD CLK_OUT LD1 INVx3_ASAP7_75t_L
Xld2 0 VDD LD1 LD2 INVx8_ASAP7_75t_L
Cld LD2 0 {10f*cscale}

* 10 GOhm from every node to ground, because the band bank's switched-off plates float
* otherwise and stop the transient. Its leakage from VCTRL is far below the filter switch's.
.options rshunt=1e10
