# Pump: up/down offset from drain voltages at the knee (fixed with a replica stack)

**Failure.** Without compensation the first pump showed Iup 6% below Idn at tt (and -2.5%
slow, -7% fast) over the whole control range, far beyond the 3% row before any mismatch.

**Cause.** With the output devices' gates at VREF = vdd/2, the source sits at Vsd ~0.14 V and
the sink at Vds ~0.14 V, near the knee of long devices at the convention's gate voltages
(measured, L=1u, tt: a PB consumer carries 13% less at Vsd 0.15 V than at 0.35 V, an NB
consumer 6% less). The bias's diodes sat at 0.35-0.4 V, so the mirror ratio differed by
path and corner.

**Fix.** Branch A of the constant-gm core copies the pump's stack: Npa (mirror of PB) drains
through Nra (gate VREF, replica of Nupo) and the NB diode Nn1 through Nrn (replica of Ndno),
so Npa and Nn1 see the drain voltages of Nsrc and Nsnk. Same L in each matched pair (2 um).
Uncompensated systematic mismatch fell to 1.7% tt, 0.6% fast (pump bench).

**Side effects, measured.** The replicas add their own mismatch through the knee's slope;
at 24 fins Nra alone gave 1.2-1.6% sigma (perturbation run, tt), so Nra/Nupo were made
192/384 fins at L=40n (1.5 / 1.1 mV sigma). PB is set for Npa at low Vsd: a saturated L=1u
PB consumer carries 0.26 uA/fin against 0.24 at NB (tt).
