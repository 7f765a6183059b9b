* autssp start-up bench: bias start and filter precharge from a supply ramp

Vdd   VDD  0 PWL(0 0 10n @VDD@)
Vddb  VDDB 0 PWL(0 0 10n @VDD@)
Vhold HOLD 0 PWL(0 0 500n 0 500.05n @VDD@ 800n @VDD@ 800.05n 0)
Vholb HOLDB 0 PWL(0 0 10n @VDD@ 500n @VDD@ 500.05n 0 800n 0 800.05n @VDD@)

* Breakpoint sources hold the step short over the supply ramp, over each HOLD edge and
* over vmidbuf's wake-up after HOLD rises, because the kit's model meets a NaN iterate when
* a whole edge falls in one step. The wake-up takes up to 0.8 ns (slow_cold): the buffer's
* tails float while HOLD is low, and a step grown to 80 ps in its slew met the NaN.
Vbr0 BR0 0 PULSE(0 1m 0 1p 1p 8p 20p 600)
Vbr1 BR1 0 PULSE(0 1m 499.99n 1p 1p 1p 4p 40)
Vbw1 BW1 0 PULSE(0 1m 500.15n 1p 1p 8p 20p 100)
Vbr2 BR2 0 PULSE(0 1m 799.99n 1p 1p 1p 4p 40)
Rbr0 BR0 0 1g
Rbr1 BR1 0 1g
Rbw1 BW1 0 1g
Rbr2 BR2 0 1g

* start-up path
Xbias VDD 0 NB PB VREF VMR bias
Xvb   VDDB 0 VMR HOLD HOLDB NB VMID vmidbuf
Xlpf  VDD 0 VCTRL VMID HOLD HOLDB lpf
Xwin  VDD 0 VCTRL 0 0 NB VLO VHI vwin

* The bias's other loads as the core connects them, each in its start-up state with its
* clocks held low: no pump pulse, FLL and corrector off, lockdet auto-zeroing on its tail.
Vsam  VSAM 0 {vdd/2}
Xcp   VDD 0 VSAM VREF 0 0 VCTRL NB PB UPX DNX sscp
Xcomp VDD 0 VCTRL NB PB UPX DNX sscpcomp
Xdz   VDD 0 0 0 0 0 0 NB PB VCTRL FLLACT dzpump
Xdcc  VDD 0 0 0 NB VTP VTN dcc
Xlkd  VDD 0 VSAM VREF 0 NB VSOK lockdet

* route between blocks
Cw_nb    NB     0 {1f*wireload*cscale}
Cw_pb    PB     0 {1f*wireload*cscale}
Cw_vref  VREF   0 {1f*wireload*cscale}
Cw_vsam  VSAM   0 {1f*wireload*cscale}
Cw_vmr   VMR    0 {1f*wireload*cscale}
Cw_vmid  VMID   0 {1f*wireload*cscale}
Cw_vctrl VCTRL  0 {1f*wireload*cscale}
Cw_upx   UPX    0 {1f*wireload*cscale}
Cw_dnx   DNX    0 {1f*wireload*cscale}
Cw_vtp   VTP    0 {1f*wireload*cscale}
Cw_vtn   VTN    0 {1f*wireload*cscale}
Cw_flla  FLLACT 0 {1f*wireload*cscale}
Cw_vlo   VLO    0 {1f*wireload*cscale}
Cw_vhi   VHI    0 {1f*wireload*cscale}

.options method=gear reltol=1e-4 chgtol=1e-14
.control
save v(vdd) v(nb) v(pb) v(vref) v(vmr) v(vmid) v(vctrl) v(xlpf.vc1) v(hold) i(vddb)
tran 0.1n 900n 0 0.5n uic
wrdata @OUT@ v(vdd) v(nb) v(pb) v(vref) v(vmr) v(vmid) v(vctrl) v(xlpf.vc1) v(hold) i(vddb)
echo autssp_run_complete
.endc
.end
