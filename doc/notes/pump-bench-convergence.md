# Pump bench: DC operating points met singular matrices

**Failure.** The first pump bench used two `dc` sweeps of VCTRL per seed. The kit's devices
never reach the operating point by plain Newton from zero here; ngspice falls back to gmin
stepping (or source stepping), which printed "singular matrix" warnings on random seeds and
corners (nodes VREF, VIN, GUP, thermal and internal drain nodes). The run completes, but the
project's log check refuses such runs, so the bench exited non-zero.

**Tried.** .nodeset of the bias nodes, rshunt, more iterations, gminsteps=0: each moved the
warnings to other seeds.

**Fix.** One transient a seed from a supply ramp from 0 (`uic`, no operating point), then
slow VCTRL ramps (0.3 V in 2 us, displacement ~15 nA, <0.05%) with each path enabled alone;
the currents are read at the same control voltages on both ramps. Gear integration with
reltol 1e-4 (trap and the default reltol stopped on "timestep too small" where the enables
switch). The bench also checks that the bias started (NB, PB, VREF at 0.9 us) on every run.
About 36 s a corner for 17 runs.
