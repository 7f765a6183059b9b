* autssp loop bench: controls as bench levels

* band code, N = 31
Vb0 B0 0 {b0*vdd}
Vb1 B1 0 {b1*vdd}
Vb2 B2 0 {b2*vdd}
Vb3 B3 0 {b3*vdd}
Vb4 B4 0 {b4*vdd}
Vb5 B5 0 {b5*vdd}
Vp0 P0 0 {vdd}
Vp1 P1 0 {vdd}
Vp2 P2 0 {vdd}
Vp3 P3 0 {vdd}
* FLL enabled after the first reference edge, FLLACT cleared at each falling edge
Vhold  HOLD  0 0
Vholdb HOLDB 0 {vdd}
Vfllen FLLEN 0 PWL(0 0 {tref0+0.5n} 0 {tref0+0.52n} {fllen*vdd})
Vdzw   DZW   0 {vdd}
Vssen  SSEN  0 {ssen*vdd}
Vfllclr FLLCLR 0 PULSE(0 {vdd} {tref0+2n} 20p 20p 200p 4n)
Vdccen DCCEN 0 {vdd}

* window comparators off
Vwinen WINEN 0 0
