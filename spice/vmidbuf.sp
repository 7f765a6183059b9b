* vmidbuf: precharge buffer, VMID follows VIN while HOLD is high
.subckt vmidbuf VDD VSS VIN HOLD HOLDB NB VMID

* error amplifier, nmos pair for headroom at 0.35 V
Nten  TE HOLD VSS VSS nmos_lvt L=20n nfin=4 ; enable: no tail current while HOLD is low
Ntl   TL NB TE VSS nmos_lvt L=1u nfin=32 ; tail ~8 uA from the bias
Nfb   DA VMID TL VSS nmos_lvt L=100n nfin=16 ; feedback side, weak inversion for gm
Nin   G VIN TL VSS nmos_lvt L=100n nfin=16 ; reference side
Nld   DA DA VDD VDD pmos_lvt L=100n nfin=8 ; mirror load
Nlo   G DA VDD VDD pmos_lvt L=100n nfin=8 ; as above

* output stage
Nout  VMID G VDD VDD pmos_lvt L=20n nfin=64 ; sources the precharge current into a filter at 0 V
Nsen  SE HOLD VSS VSS nmos_lvt L=20n nfin=8 ; enable of the sink
Nsnk  VMID NB SE VSS nmos_lvt L=1u nfin=80 ; 20 uA standing current: sets the output stage's gm
Noff  G HOLD VDD VDD pmos_lvt L=20n nfin=2 ; HOLD low: output device off

* sink amplifier, offset by its wider reference side
Ntn   TN NB TE VSS nmos_lvt L=1u nfin=16 ; tail ~4 uA
Nfn   DN VMID TN VSS nmos_lvt L=100n nfin=16 ; feedback side
Nrn   GN VIN TN VSS nmos_lvt L=100n nfin=24 ; reference side, 1.5x: offset nUt ln 1.5
Nldn  DN DN VDD VDD pmos_lvt L=100n nfin=8 ; mirror load
Nlon  GN DN VDD VDD pmos_lvt L=100n nfin=8 ; as above
Nsk   VMID GN SK VSS nmos_lvt L=20n nfin=32 ; half of Nout's fins for the same pull
Nske  SK HOLD VSS VSS nmos_lvt L=20n nfin=64 ; enable of the sink device

* rest on VIN while HOLD is low
Nrest VMID HOLDB VIN VSS nmos_lvt L=20n nfin=2 ; passes only the output device's leakage

Cw_te TE  VSS {0.15f*wireload*cscale}
Cw_tl TL  VSS {0.15f*wireload*cscale}
Cw_da DA  VSS {0.15f*wireload*cscale}
Cw_g  G   VSS {0.15f*wireload*cscale}
Cw_se SE  VSS {0.15f*wireload*cscale}
Cw_tn TN  VSS {0.15f*wireload*cscale}
Cw_dn DN  VSS {0.15f*wireload*cscale}
Cw_gn GN  VSS {0.15f*wireload*cscale}
Cw_sk SK  VSS {0.15f*wireload*cscale}
.ends vmidbuf
