# Duty-cycle correction

The output buffer (outbuf) takes the oscillator's buffer node OBI to CLK_OUT through four
inverters, S1 to S4. Its second stage S2 is a weak inverter (one fin at L = 40 nm) with two
trim legs beside it: a pull-up leg whose strength falls as VTP rises, and a pull-down leg
whose strength rises with VTN. Raising VTP and VTN together makes S2 fall faster and rise
slower, so the high time at S2's output, and at CLK_OUT two inversions later, shrinks. Both
at vdd/2 is the neutral trim.

The corrector (dcc) senses CLK_OUT through two RC sections (20 kOhm and 10 fF, then 20 kOhm
into the input pair's gate), so SEN holds the mean of CLK_OUT, which is the duty times vdd
while the two edges of CLK_OUT have the same shape. An NMOS pair with a PMOS mirror compares
SEN with VMID (vdd/2 from a resistor divider) and integrates the difference on VTN. VTP
follows VTN through 5 kOhm and is decoupled to VDD, the PMOS leg's source rail. A duty above
50% raises both, which lowers the duty, so the loop settles where SEN equals VMID.

With DCCEN low the tail is off and a transmission gate holds VTN at VMID, which is the
neutral trim.

| port | cell | meaning |
|---|---|---|
| IN, OUT | outbuf | OBI in, CLK_OUT out |
| VTP, VTN | both | trim controls, neutral at vdd/2 |
| CLK | dcc | the sensed clock, CLK_OUT |
| DCCEN | dcc | corrector enabled while high |
| NB | dcc | the bias's NMOS gate drive, for the 8 uA tail |

The crossing duty and the mean of CLK_OUT part when the edges differ. For RC-like edges the
mean lies about 0.31 (tau_rise - tau_fall) / T below the duty, so S4's PMOS is drawn at 11
fins against 8 NMOS fins to even the edges (doc/notes/outbuf-edge-balance.md).
The bench, its figures and its cost are described in autssp/bench_dcc.py and
doc/notes/dcc-bench-cost.md.
