* autssp div bench: the divider chain at one input frequency

.param fclk=@FCLK@
Vdd VDD 0 {vdd}
* divide ratio N = 16 + 8 P3 + 4 P2 + 2 P1 + P0 (full-swing DC levels)
Vp0 P0 0 {@P0@*vdd}
Vp1 P1 0 {@P1@*vdd}
Vp2 P2 0 {@P2@*vdd}
Vp3 P3 0 {@P3@*vdd}

* oscillator edge through two kit inverters
Vin SRC 0 pulse(0 {vdd} 0 10p 10p {0.5/fclk-10p} {1/fclk})
Xb1 0 VDD SRC B1 INVx1_ASAP7_75t_L
Xb2 0 VDD B1 FIN INVx2_ASAP7_75t_L
Cw_b1 B1 0 {0.15f*wireload*cscale}
* route between blocks
Cw_fin FIN 0 {1f*wireload*cscale}

Xmmd VDD 0 FIN P0 P1 P2 P3 DIV mmd
Cw_div DIV 0 {1f*wireload*cscale}

* DIV into its next stage, the pfd; REF held low
Xpfd VDD 0 0 DIV UP DN pfd
Cw_up UP 0 {1f*wireload*cscale}
Cw_dn DN 0 {1f*wireload*cscale}

.options method=trap
* no operating point: the TSPC nodes start at 0 V
.tran @TMAX@ @TSTOP@ 0 @TMAX@ uic
.control
run
wrdata @OUT@ v(div)
echo autssp_run_complete
.endc
.end
