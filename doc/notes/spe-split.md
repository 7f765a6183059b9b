# Static phase error: the sampler's share and the pump's

The loop locks where one pulse's net charge into VCTRL is zero. The phase error there has
two parts. The sampler's part is the phase at which the held value equals VREF. The pump's
part is the further move that the loop needs because the pump's net charge at VSAM = VREF is
not zero, so VSAM must sit off VREF. We measured both instead of inferring them from the
block runs.

## Where the held value goes (loop bench waveforms)

The loop bench's closed-loop pass at each corner (loop bench runs of commit 425e8ac,
schematic) was read at the last five sampling edges. Times are from CKS's falling crossing of vdd/2.

| corner | phase error | VSAM at CKS's crossing | lowest VSAM after it | mean VSAM while PULSE is high | VREF |
|---|---|---|---|---|---|
| tt | 2.13 ps | 323 mV | 301 mV (+1 ps) | 386 mV | 350 mV |
| slow | 3.12 ps | 308 mV | 290 mV (+1.5 ps) | 361 mV | 332 mV |
| fast | 1.66 ps | 312 mV | 286 mV (+1 ps) | 389 mV | 367 mV |

Three things show. VSAM lags the sampled node by 1.4 to 1.8 ps while CKS falls, and most of
that lag builds up after CKSB has opened the pmos switch. After the nmos has opened, the
half-size dummy pulls VSAM up by 70 to 90 mV, far more than the 20 mV that the switch put
on it. The pump then holds VSAM 30 to 40 mV above VREF, because one pulse at VSAM = VREF
takes more charge out of VCTRL than it puts in.

## The split, measured

A hand-written deck (not a bench) holds the part of the core that sets the lock point: refbuf
behind the stated reference source, the sampler, sscp with sscpcomp and bias, the wire loads
of autssp_core, VCTRL held at the loop's lock value by a source, and SMP driven through the
oscillator's own two-stage buffer from a 7.75 GHz sine. The reference edges step through the
sine's phase by 0.5 ps a cycle over 32 cycles. Each cycle gives the phase error as the loop
bench reads it (CKS's falling crossing less SMP's nearest falling crossing, both kicked), the
mean held VSAM while PULSE is high, and the charge into VCTRL. Breakpoints every 2 ps sit
over each group of the buffer's edges. With 1 ps the predicted lock point at slow moved by
0.014 ps (the sampler of attempt 2).

| corner | sampler: held value at VREF | lock: net charge zero | pump's share | charge at VSAM = VREF | loop bench |
|---|---|---|---|---|---|
| tt | 2.29 ps | 2.02 ps | -0.27 ps | -1.85 fC | 2.13 ps |
| slow | 3.44 ps | 2.97 ps | -0.47 ps | -1.61 fC | 3.12 ps (still falling) |

The deck predicts the loop bench's figure within 0.15 ps, so we use it to try changes before
a loop run. The sampler sets the whole error and more. The pump's offset moves the lock
point the other way, by a quarter to half a picosecond, so with this sampler a pump that
matched better in pulsed operation would raise the static phase error. With the sampler of
doc/notes/spe-sampler-timing.md the pump's share is a tenth of a picosecond.

Note that the phase error is read against the kicked SMP crossing. The sampling edge pulls
that crossing towards itself (doc/notes/blocks-sampler-kick.md), so a reference edge moved
by 0.5 ps moves the read phase error by only 0.1 to 0.2 ps near lock.

## The pump's pulsed charge

The pump bench now runs the pump as the loop does, in pulses, with VSAM tied to VREF
(benches/pump_pulse.sp): up path alone and down path alone, 300 ps enables every 4 ns at
VCTRL 0.35 V, read over the last five of twenty enables. It prints pulse_up_fc,
pulse_dn_fc and pulse_mismatch_pct. Pump bench on the schematic (`signoff sim
signoff/autssp.toml pump --corner C`, no change to the pump's cells):

| corner | pulse_up_fc | pulse_dn_fc | pulse_mismatch_pct | mismatch_pct, 16 seeds (DC) | bench CPU time |
|---|---|---|---|---|---|
| tt | 8.47 | 9.81 | 14.6 | 0.30-1.71 | 3.3 min |
| slow | 8.72 | 10.40 | 17.6 | 0.57-2.54 | 2.8 min |
| fast | 9.12 | 9.86 | 7.8 | 0.10-1.76 | 3.3 min |

The pulsed run adds 22 s of CPU time at tt, 17 s at slow and 24 s at fast (hand runs of the
same code, which gave the same figures). At tt the first
pulse gives 9.32 fC up and 9.55 fC down, close to the DC match. Over about fifteen pulses
the compensator's servo output G rises from 0.444 V to 0.49 V, so its current into UPX
falls, and NB creeps up by 4 mV in the down copy, after which the charges hold. Time steps
do not explain it: breakpoints 1 ps apart moved the charges by 0.001 fC. Two suspects were
tried by hand at tt and are not the cause. A 1 pF capacitor on NB and on PB at the pump
moved the difference by 0.03 fC. Switching the down path's off-path one inverter later,
so that the down path makes before it breaks as the up path does, took 0.15 fC off the down
charge. Why the pulses walk G is still open.
