* mmd_behav: behavioural stand-in for the modular divider `mmd`, same ports.
* Ports: VDD VSS FIN P0 P1 P2 P3 DIV. N = 16 + 8 P3 + 4 P2 + 2 P1 + P0.
*
* A synchronous 5-bit counter Q of XSPICE flip-flops, clocked by FIN's rising edges:
*   Q <= Q + 1                    while Q != 30
*   Q <= 15 - P = {0,~P3,~P2,~P1,~P0}   at Q = 30 (terminal count TC)
* so Q runs 15-P, ..., 30: 16 + P = N states. DIV = Q4: one rising edge every N input
* cycles (when Q steps 15 -> 16), high for 15 of the N cycles.
* At TC the incrementer gives 31 (all ones), so the load is an AND of each next bit with
* NAND(TC, Pi) (bits 0-3) and with ~TC (bit 4).
* Every code model has explicit delays (XSPICE defaults to 1 ns; its floor is 1 ps): 1 ps a
* gate, about 3 ps clock to Q, far inside the 91 ps period of the fastest band. The bridges
* switch at vdd/2 of the global vdd (not of the VDD port); DIV's levels are 0 and vdd against
* ground.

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
