# Behavioural fixtures and the behavioural closed loop

Port-compatible stand-ins for the analog blocks, one subcircuit a file, named
`<cell>_behav`, with exactly the ports of the transistor blocks. They are bench fixtures:
B-sources, ideal R and C with the corner's spread, and XSPICE code models with explicit
delays. None of them stands in the IP; they serve benches that need a block's function
without its transistors (the settling run, the model's cross-checks). Their equations are
in doc/testbenches.md, and their parameters are the `params:` defaults on each `.subckt`
line.

| file | ports | function |
|---|---|---|
| vco_behav.sp | VDD VSS VCTRL B0 B1 B2 B3 B4 B5 SMP DVI OBI | f = fc rband^(codec - code) (1 + kvco/fc (VCTRL - vc0)); phase integrator (1 F, excess phase over fcar); SMP = vdd/2 (1 + tanh(a sin 2 pi phase)) with slope smp_slope at vdd/2; DVI, OBI square |
| sampler_behav.sp | VDD VSS VIN CKS CKSB VSAM | tracks through ron while CKS is high, holds on ch (3 fF) when low |
| sscp_behav.sp | VDD VSS VSAM VREF UPEN DNEN VCTRL NB PB UPX DNX | I(VCTRL) = clamp(gcp (VREF - VSAM), +-ipk) while UPEN and DNEN are high; UPX/DNX add a compensator's current to the up/down path |
| lpf_behav.sp | VDD VSS VCTRL VMID HOLD HOLDB | R1 1.3k, C1 50p, C2 2.5p; HOLD ties VCTRL to VMID through rhold |
| mmd_behav.sp | VDD VSS FIN P0 P1 P2 P3 DIV | synchronous 5-bit counter of XSPICE flip-flops: N = 16 + 8 P3 + 4 P2 + 2 P1 + P0, DIV rises once every N cycles of FIN |
| refbuf_behav.sp | VDD VSS REF_IN SSEN CKS CKSB PULSE REFD | CKS = not(REF_IN), ~2 ps edges; PULSE taup (300 ps) from REF_IN's rising edge, gated by SSEN; REFD = REF_IN |

Defaults: 7.75 GHz at VCTRL 0.35 V in band 15, K_vco 2 GHz/V, SMP slope 20 mV/ps
(K_sam 0.41 V/rad at 7.75 GHz), g_cp 130 uA/V saturating at +-40 uA, tau_p 300 ps.

Sampling convention: the sampler tracks while CKS is high (reference low) and holds from
REF_IN's rising crossing of vdd/2; PULSE enables the pump for tau_p from the same edge.
The loop locks with the sampling edge on SMP's rising slope, where the pump's sign
(VREF - VSAM) gives negative feedback with a frequency that rises with VCTRL.

The bridges of mmd_behav and refbuf_behav switch at vdd/2 of the global parameter `vdd`
and drive 0..vdd against ground; the B-source outputs follow the VDD and VSS ports. The
fixtures use the globals `vdd`, `rscale`, `cscale`, `wireload` (loop.sp defines them).

## The closed loop (loop.sp, check.py)

`loop.sp` closes the sampler loop at N = 31 (7.75 GHz from 250 MHz) with these fixtures
and the plan's starting values (its `.param` lines): VCTRL and C1 preset at the lock value,
the reference 20 ps late on the lock phase, one 300 ns transient (trap, 0.25 ps maximum
step). Run it in a temporary folder, never in the repository:

    cd /tmp/somewhere && ngspice -b /path/to/benches/behav/loop.sp -o loop.log
    python3 /path/to/benches/behav/check.py loop.dat --table

`check.py` (numpy only) prints, per reference cycle, the phase error (the sampling edge,
CKS falling through vdd/2, minus the nearest rising crossing of vdd/2 by SMP) and the count
of oscillator cycles in the period, then the locked window: the cycles at the end whose
count is 31 and whose phase error is within 1 ps of the window's mean (32 or more wanted).
It exits 0 on lock, 1 without, 2 on a missing or garbled file. `test_check.py` (pytest)
holds its tests on known signals.

## What the runs showed (ngspice 45, behavioural fixtures only)

tt values (loop.sp as committed), 300 ns, 0.25 ps maximum step, 2.9 to 3.7 minutes:
the phase error runs 19.96, 17.58, 14.48, 11.27, 8.24, 5.55, 3.28, 1.48, 0.10, -0.92 ps
over the first ten cycles, undershoots to -2.71 ps at 58-62 ns, and creeps back with a time
constant of about 65 ns (R1 C1: the closed-loop pole next to the zero) to +0.37 ps at
300 ns, heading for the sampler's tracking lag ron (ch + 1 fF route) = 0.4 ps. Every
period counts 31. Locked window: 45 cycles from 118 ns, within 1 ps of their mean; within
1 ps of the final value from about 130 ns. A 0.5 ps step changes no cycle's phase error by
more than 0.005 ps.

With the passive spread and supply of the other corners (vdd, rscale, cscale only; the
fixtures' gains stay at the plan's values): slow (0.665 V, 1.2, 1.15) 51 locked cycles,
undershoot -2.00 ps, final +0.36 ps; fast (0.735 V, 0.8, 0.85) 43 locked cycles,
undershoot -4.01 ps, final +0.34 ps.
