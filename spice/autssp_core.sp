* autssp_core: analog core of the sub-sampling PLL

.subckt autssp_core VDD VSS REF_IN CLK_OUT B0 B1 B2 B3 B4 B5 P0 P1 P2 P3
+ HOLD HOLDB FLLEN DZW SSEN FLLCLR DCCEN FLLACT WINEN REFD DIV VLO VHI VSOK
Xref   VDD VSS REF_IN SSEN CKS CKSB PULSE REFD refbuf
Xsam   VDD VSS SMP CKS CKSB VSAM sampler
Xcp    VDD VSS VSAM VREF PULSE PULSE VCTRL NB PB UPX DNX sscp
Xcomp  VDD VSS VCTRL NB PB UPX DNX sscpcomp
Xbias  VDD VSS NB PB VREF VMR bias
Xvmid  VDD VSS VMR HOLD HOLDB NB VMID vmidbuf
Xlpf   VDD VSS VCTRL VMID HOLD HOLDB lpf
Xvco   VDD VSS VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI vco
Xmmd   VDD VSS DVI P0 P1 P2 P3 DIV mmd
Xpfd   VDD VSS REFD DIV UP DN pfd
Xdz    VDD VSS UP DN FLLEN DZW FLLCLR NB PB VCTRL FLLACT dzpump
Xob    VDD VSS OBI VTP VTN CLK_OUT outbuf
Xdcc   VDD VSS CLK_OUT DCCEN NB VTP VTN dcc
Xwin   VDD VSS VCTRL REFD WINEN NB VLO VHI vwin
Xlkd   VDD VSS VSAM VREF REFD NB VSOK lockdet
* route between blocks
Cw_cks   CKS   VSS {1f*wireload*cscale}
Cw_cksb  CKSB  VSS {1f*wireload*cscale}
Cw_pulse PULSE VSS {1f*wireload*cscale}
Cw_refd  REFD  VSS {1f*wireload*cscale}
Cw_vsam  VSAM  VSS {1f*wireload*cscale}
Cw_vref  VREF  VSS {1f*wireload*cscale}
Cw_vctrl VCTRL VSS {1f*wireload*cscale}
Cw_nb    NB    VSS {1f*wireload*cscale}
Cw_pb    PB    VSS {1f*wireload*cscale}
Cw_vmid  VMID  VSS {1f*wireload*cscale}
Cw_vmr   VMR   VSS {1f*wireload*cscale}
Cw_upx   UPX   VSS {1f*wireload*cscale}
Cw_dnx   DNX   VSS {1f*wireload*cscale}
Cw_smp   SMP   VSS {1f*wireload*cscale}
Cw_dvi   DVI   VSS {1f*wireload*cscale}
Cw_obi   OBI   VSS {1f*wireload*cscale}
Cw_div   DIV   VSS {1f*wireload*cscale}
Cw_up    UP    VSS {1f*wireload*cscale}
Cw_dn    DN    VSS {1f*wireload*cscale}
Cw_vtp   VTP   VSS {1f*wireload*cscale}
Cw_vtn   VTN   VSS {1f*wireload*cscale}
Cw_flla  FLLACT VSS {1f*wireload*cscale}
.ends autssp_core
