* autssp loop bench: controls from the logic through d_cosim

* ---- inputs: the core's outputs into the logic ----
* Delays of 1 ps in place of XSPICE's default 1 ns, because REFD clocks the logic.
Aread [REFD DIV FLLACT VLO VHI VSOK] [DREFD DDIV DFLLACT DVLO DVHI DVSOK] read_bridge
.model read_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ---- the logic ----
Alogic [DREFD DDIV DFLLACT DVLO DVHI DVSOK]
+ [FB5 FB4 FB3 FB2 FB1 FB0 FP3 FP2 FP1 FP0 FHOLD FFLLEN FDZW FSSEN FFLLCLR FDCCEN FWINEN]
+ logic

* ---- outputs: a bridge, then a kit inverter, for every control ----
Adb5 [FB5] [LB5] drive_b5
Adb4 [FB4] [LB4] drive_b4
Adb3 [FB3] [LB3] drive_b3
Adb2 [FB2] [LB2] drive_b2
Adb1 [FB1] [LB1] drive_b1
Adb0 [FB0] [LB0] drive_b0
.model drive_b5 dac_bridge out_low={vdd*(1-b5)} out_high={vdd*b5} t_rise=20p t_fall=20p
.model drive_b4 dac_bridge out_low={vdd*(1-b4)} out_high={vdd*b4} t_rise=20p t_fall=20p
.model drive_b3 dac_bridge out_low={vdd*(1-b3)} out_high={vdd*b3} t_rise=20p t_fall=20p
.model drive_b2 dac_bridge out_low={vdd*(1-b2)} out_high={vdd*b2} t_rise=20p t_fall=20p
.model drive_b1 dac_bridge out_low={vdd*(1-b1)} out_high={vdd*b1} t_rise=20p t_fall=20p
.model drive_b0 dac_bridge out_low={vdd*(1-b0)} out_high={vdd*b0} t_rise=20p t_fall=20p
* preset high: P3..P0 (N = 31), DZW, SSEN, DCCEN
Adhi [FP3 FP2 FP1 FP0 FDZW FSSEN FDCCEN] [LP3 LP2 LP1 LP0 LDZW LSSEN LDCCEN] drive_high
.model drive_high dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
* preset low: HOLD, FLLEN (raised by the first REFD edge), FLLCLR, WINEN
Adlo [FHOLD FFLLEN FFLLCLR FWINEN] [LHOLD LFLLEN LFLLCLR LWINEN] drive_low
.model drive_low dac_bridge out_low={vdd} out_high=0 t_rise=20p t_fall=20p

Xib5 0 VDD LB5 B5 INVx1_ASAP7_75t_L
Xib4 0 VDD LB4 B4 INVx1_ASAP7_75t_L
Xib3 0 VDD LB3 B3 INVx1_ASAP7_75t_L
Xib2 0 VDD LB2 B2 INVx1_ASAP7_75t_L
Xib1 0 VDD LB1 B1 INVx1_ASAP7_75t_L
Xib0 0 VDD LB0 B0 INVx1_ASAP7_75t_L
Xip3 0 VDD LP3 P3 INVx1_ASAP7_75t_L
Xip2 0 VDD LP2 P2 INVx1_ASAP7_75t_L
Xip1 0 VDD LP1 P1 INVx1_ASAP7_75t_L
Xip0 0 VDD LP0 P0 INVx1_ASAP7_75t_L
Xihold  0 VDD LHOLD  HOLD  INVx1_ASAP7_75t_L
Xiholdb 0 VDD HOLD   HOLDB INVx1_ASAP7_75t_L
Xifllen 0 VDD LFLLEN FLLEN INVx1_ASAP7_75t_L
Xidzw   0 VDD LDZW   DZW   INVx1_ASAP7_75t_L
Xissen  0 VDD LSSEN  SSEN  INVx1_ASAP7_75t_L
Xiclr   0 VDD LFLLCLR FLLCLR INVx1_ASAP7_75t_L
Xidcc   0 VDD LDCCEN DCCEN INVx1_ASAP7_75t_L
Xiwin   0 VDD LWINEN WINEN INVx1_ASAP7_75t_L
