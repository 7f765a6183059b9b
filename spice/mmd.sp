* mmd: modular divider, four div23 cells, N = 16..31
.subckt mmd VDD VSS FIN P0 P1 P2 P3 DIV
*  cell  supply  clock  P   MODIN  FOUT  MODOUT
X0 VDD VSS FIN P0 m1  f1 m0  div23
X1 VDD VSS f1  P1 m2  f2 m1  div23
X2 VDD VSS f2  P2 m3  f3 m2  div23
X3 VDD VSS f3  P3 VDD DIV m3  div23
* local nets of the chain
Cw_f1 f1 VSS {0.15f*wireload*cscale}
Cw_f2 f2 VSS {0.15f*wireload*cscale}
Cw_f3 f3 VSS {0.15f*wireload*cscale}
Cw_m0 m0 VSS {0.15f*wireload*cscale}
Cw_m1 m1 VSS {0.15f*wireload*cscale}
Cw_m2 m2 VSS {0.15f*wireload*cscale}
Cw_m3 m3 VSS {0.15f*wireload*cscale}
.ends mmd
