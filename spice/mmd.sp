* mmd: modular 2/3 divider chain, N = 16 + 8 P3 + 4 P2 + 2 P1 + P0 (16..31)
*
* Ports: VDD VSS FIN P0 P1 P2 P3 DIV
* Four div23 cells (the leaf cell, spice/div23.sp, comes with the cells). Cell k divides
* its clock by 2, or by 3 once a division cycle when Pk is high, and clocks cell k+1; the
* modulus signal runs back from cell 3 (MODIN tied high) to cell 0.
* DIV is cell 3's FOUT: its period is one whole division cycle, N FIN cycles, and it comes
* from a static inverter, so it drives the pfd and 1 fF of route full swing. (Cell 0's
* MODOUT has the same period but comes from a dynamic stage sized for the chain alone.)
.subckt mmd VDD VSS FIN P0 P1 P2 P3 DIV
*  cell  supply  clock  P   MODIN  FOUT  MODOUT
X0 VDD VSS FIN P0 m1  f1 m0  div23
X1 VDD VSS f1  P1 m2  f2 m1  div23
X2 VDD VSS f2  P2 m3  f3 m2  div23
X3 VDD VSS f3  P3 VDD DIV m3  div23
* the nets between the four abutted cells are local nets of the chain
Cw_f1 f1 VSS {0.15f*wireload*cscale}
Cw_f2 f2 VSS {0.15f*wireload*cscale}
Cw_f3 f3 VSS {0.15f*wireload*cscale}
Cw_m0 m0 VSS {0.15f*wireload*cscale}
Cw_m1 m1 VSS {0.15f*wireload*cscale}
Cw_m2 m2 VSS {0.15f*wireload*cscale}
Cw_m3 m3 VSS {0.15f*wireload*cscale}
.ends mmd
