# flow: hundreds of hold buffers at the ports

**Symptom.** The first complete run of the flow (flow/) inserted 469 hold buffers after the
clock tree (210 endpoints, worst hold -132 ps at regs.REG_RDATA[4]), which put 10% on the
cell area and about 15% on the nets that the router then had to route. The run took 23.7
CPU-minutes (user + sys of make and its children) and 15.5 minutes on two cores.

**Cause.** Every input on REFD had `set_input_delay -min 0` against REFD's edge at the
port, while the registers see REFD through the tree, about 120 ps later at slow. Every
input path therefore needed the tree's latency in added delay. For VSOK this was also
untrue: lockdet's strobe closes about 0.7 ns after REFD rises.

**Fix.** VSOK got a minimum delay of 700 ps. VLO and VHI were at first launched on REFD's
fall as well, from a misreading of vwin's latch, which is open while REFD is high and
closes on its fall. They now count from REFD's rise, with 0 to 2100 ps. With those two
changes 260 buffers were left (132 endpoints, mostly the register port). The port budgets now count from
the mean arrival of REFD at the registers (`at_mean_arrival` of /opt/signoff/sdc.tcl):
the flow skips its own repair after the tree (SKIP_CTS_REPAIR_TIMING = 1), and
flow/post_cts.tcl reads the SDC again with the tree built, then repairs. The worst hold
before that repair is then -23 ps, and 153 buffers remain (154 once VLO and VHI count from
REFD's rise), most of them on the shift
register of lockdet and the synchroniser chains, where the 20 ps hold uncertainty and the
flow's 10 ps hold margin ask for more than one clock-to-output.
