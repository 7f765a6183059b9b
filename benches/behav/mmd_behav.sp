* mmd_behav: behavioural divider, the ports of mmd

.subckt mmd_behav VDD VSS FIN P0 P1 P2 P3 DIV
.model mmd_in  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model mmd_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5p t_fall=5p)
.model mmd_ff  d_dff(clk_delay=2p set_delay=2p reset_delay=2p ic=0 rise_delay=1p
+                    fall_delay=1p)
.model mmd_and  d_and(rise_delay=1p fall_delay=1p)
.model mmd_nand d_nand(rise_delay=1p fall_delay=1p)
.model mmd_xor  d_xor(rise_delay=1p fall_delay=1p)
.model mmd_inv  d_inverter(rise_delay=1p fall_delay=1p)

* digital nets get names of their own: ngspice folds case, so a net p0 would be the port P0
Ain  [FIN P0 P1 P2 P3] [ck dp0 dp1 dp2 dp3] mmd_in

* state: Q4..Q0 (d, clk, set, reset, q, qbar)
Aq0 d0 ck NULL NULL q0 qb0 mmd_ff
Aq1 d1 ck NULL NULL q1 qb1 mmd_ff
Aq2 d2 ck NULL NULL q2 qb2 mmd_ff
Aq3 d3 ck NULL NULL q3 qb3 mmd_ff
Aq4 d4 ck NULL NULL q4 qb4 mmd_ff

* terminal count: Q = 30 = 11110
Atc [q4 q3 q2 q1 qb0] tc mmd_and
Atcb tc tcb mmd_inv

* incrementer: n0 = ~Q0 (qb0), carries c2..c4, sums n1..n4
Ac2 [q0 q1] c2 mmd_and
Ac3 [q0 q1 q2] c3 mmd_and
Ac4 [q0 q1 q2 q3] c4 mmd_and
An1 [q1 q0] n1 mmd_xor
An2 [q2 c2] n2 mmd_xor
An3 [q3 c3] n3 mmd_xor
An4 [q4 c4] n4 mmd_xor

* load at TC: bit i of 15 - P is ~Pi (i = 0..3), bit 4 is 0
Ax0 [tc dp0] x0 mmd_nand
Ax1 [tc dp1] x1 mmd_nand
Ax2 [tc dp2] x2 mmd_nand
Ax3 [tc dp3] x3 mmd_nand
Ad0 [qb0 x0] d0 mmd_and
Ad1 [n1 x1] d1 mmd_and
Ad2 [n2 x2] d2 mmd_and
Ad3 [n3 x3] d3 mmd_and
Ad4 [n4 tcb] d4 mmd_and

Aout [q4] [DIV] mmd_out
.ends mmd_behav
