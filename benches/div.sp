* autssp div bench: the divider chain (mmd, four div23 cells) behind a buffer like the
* vco's, driven at one input frequency, DIV loaded by the pfd.
* autssp/bench_div.py puts the corner's header, the leaf cells, the kit's buffer cells and
* spice/mmd.sp before these lines, and fills @FCLK@ (input frequency, Hz), @P0@..@P3@
* (divide ratio bits, 0 or 1), @TMAX@ (largest time step) and @TSTOP@ (run length), and
* @OUT@ (file of DIV's waveform).

.param fclk=@FCLK@
Vdd VDD 0 {vdd}
* divide ratio N = 16 + 8 P3 + 4 P2 + 2 P1 + P0 (full-swing DC levels)
Vp0 P0 0 {@P0@*vdd}
Vp1 P1 0 {@P1@*vdd}
Vp2 P2 0 {@P2@*vdd}
Vp3 P3 0 {@P3@*vdd}

* the oscillator's edge: a 0 to vdd pulse with 10 ps edges through two kit inverters
* (INVx1 then INVx2), so FIN has real edges and a real drive like the vco's DVI buffer
Vin SRC 0 pulse(0 {vdd} 0 10p 10p {0.5/fclk-10p} {1/fclk})
Xb1 0 VDD SRC B1 INVx1_ASAP7_75t_L
Xb2 0 VDD B1 FIN INVx2_ASAP7_75t_L
Cw_b1 B1 0 {0.15f*wireload*cscale}
* route between blocks: 1 fF a net
Cw_fin FIN 0 {1f*wireload*cscale}

Xmmd VDD 0 FIN P0 P1 P2 P3 DIV mmd
Cw_div DIV 0 {1f*wireload*cscale}

* DIV into its next stage, the pfd; REF held low
Xpfd VDD 0 0 DIV UP DN pfd
Cw_up UP 0 {1f*wireload*cscale}
Cw_dn DN 0 {1f*wireload*cscale}

.options method=trap
* no operating point: the dynamic (TSPC) nodes start at 0 V and the chain settles from there
.tran @TMAX@ @TSTOP@ 0 @TMAX@ uic
.control
run
wrdata @OUT@ v(div)
echo autssp_run_complete
.endc
.end
