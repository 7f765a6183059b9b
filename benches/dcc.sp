* autssp dcc bench: outbuf and dcc on the lane's load, driven at 7.75 GHz
* autssp/bench_dcc.py puts the corner's header, the leaf cells (those of one mismatch seed)
* and the kit's load cells before these lines, sets the .param values below (enable: DCCEN
* high or low), the initial state and the integration settings, then runs one transient.

* ---- supplies: outbuf and its load on VDD, the corrector on its own VDDC ----
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}
* NB of the drawn bias cell at this corner
Vnb NB 0 {nb}

Ven DCCEN 0 {enable * vdd}

* ---- clock: duty at vdd/2, OBI's edges (10 ps 10-90%), 1 kOhm, 1 fF of route ----
Vsrc SRC 0 PULSE(0 {vdd} 20p {ramp} {ramp} {duty * tper - ramp} {tper})
Rsrc SRC OBI 1k
Cobi OBI 0 {1f*wireload*cscale}

Xob VDD 0 OBI VTP VTN CLK_OUT outbuf
Xdcc VDDC 0 CLK_OUT DCCEN NB VTP VTN dcc

* ---- load: 3 fF of route, INVx3, INVx8, 10 fF ----
Cclk CLK_OUT 0 {3f*wireload*cscale}
Xld1 0 VDD CLK_OUT LD1 INVx3_ASAP7_75t_L
Xld2 0 VDD LD1 LD2 INVx8_ASAP7_75t_L
Cld LD2 0 {10f*cscale}
