# Ports: changes from the plan

The blocks keep the plan's ports, in its order, except where this page says otherwise.

| cell | plan | here | reason |
|---|---|---|---|
| refbuf | VDD VSS REF_IN CKS CKSB PULSE REFD | VDD VSS REF_IN SSEN CKS CKSB PULSE REFD | SSEN (the logic's sampler-loop enable) must stop the pump: the plan names the signal but gives no block a port for it. refbuf gates PULSE with it, so UPEN and DNEN stay low while the FLL acquires alone. |
| autssp_core | (all blocks) | VDD VSS REF_IN CLK_OUT B0..B5 P0..P3 HOLD HOLDB FLLEN DZW SSEN FLLCLR DCCEN FLLACT WINEN REFD DIV VLO VHI VSOK | the parent's ports are the logic's controls and what it reads; HOLDB is the complement that the lpf's T-switch needs. The core carries vwin on VCTRL and lockdet on the held VSAM, so WINEN comes in and REFD (the logic's clock), DIV, VLO, VHI and VSOK go out. |
| vwin | VDD VSS VCTRL REFD NB VLO VHI | VDD VSS VCTRL REFD WINEN NB VLO VHI | WINEN comes from the logic (an output of autssp_logic) and powers the comparators only while the sequencer's window check reads VLO and VHI. With it low, VLO and VHI are low and no tail current flows. |
| bias | VDD VSS NB PB VREF VMID | VDD VSS NB PB VREF VMR | a follower cannot give VMID at 0.3 kOhm or sink current, so bias gives only the reference VMR, and vmidbuf drives VMID from it while HOLD is high. |
| vmidbuf | (none: the plan places the buffer in bias) | VDD VSS VIN HOLD HOLDB NB VMID | a cell of its own, because it is switched by HOLD and HOLDB, which bias does not see. VIN is VMR, NB biases its tails. With HOLD low it draws no current and VMID rests on VIN. |
