# Loop bench: the model's tuning at the lock, and model_agreement at fast

**Failure.** model_agreement read 27.6%, 28.5% and 28.53% at fast in the CI runs on clean
clones of commits c633bd5, 663b8e7 and 226c781, over its 20%, where CI on 071358b had read
7.17%. tt and slow stayed near 5% and 10%.

**Cause.** The model's oscillator curve at the lock. The loop bench's block runs stepped
VCTRL through points 0.1 V apart, and at fast the tuning bends between them, so the model's
cubic read 4.64 GHz/V at the lock value 0.3607 V where the core's open-loop passes give 5.97
(doc/notes/model-tail.md). With about 0.78 of the core's gain the model approaches the lock
more slowly than the transistors. The step error then rests on the preset's error, which
adds a frequency step to the transistors' phase step (doc/notes/loop-preset-sensitivity.md).
On 071358b the preset lay 0.39 mV above the closed loop's lock and slowed the transistors'
first cycles towards the model. The changes since (the passes read OBI, a different secant)
left it 0.085 mV above, so the transistors took the step at their own speed:

| run | cycles 0-5 (ps) | step_error_pct |
|---|---|---|
| transistors, CI on 226c781 | 19.94 16.56 12.30 7.60 1.54 1.27 | |
| model, points 0.1 V apart (4.64 GHz/V) | 19.94 17.35 14.11 10.57 6.78 2.81 | 28.53 |
| model, points 25 mV apart (5.72 GHz/V) | 19.94 16.71 12.68 8.26 3.58 -0.53 | 11.12 |

None of the circuits was the cause, and the corrector, lockdet's ladder and the
operating-point fix named in the first search move none of these cycles.

**Fix.** The loop bench's own block runs (the lock band and its two neighbours) step VCTRL 25
mV apart over 0.25-0.45 V (blocks.OSC_VCTRL_LOCK), so the model's gain at the lock is
measured where the loop runs. The model bench keeps its 0.1 V points over all 64 bands,
because the finer curve tips its band search at fast, N = 17, into a band that the window
cannot lock (pending search_no_fallback). The loop bench on the schematic with the fix
(`signoff sim signoff/autssp.toml loop --corner X`, the three corners side by side):

| corner | model's gain / core's secant | step_error_pct | tail_error_pct | block runs, whole bench |
|---|---|---|---|---|
| tt | 5.40 / 5.43 GHz/V | 4.02 (5.21) | 113.2 (118.5) | 3.8, 33.4 CPU-min |
| slow | 3.25 / 3.24 GHz/V | 10.23 (10.62) | 37.7 (48.2) | 3.4, 31.5 CPU-min |
| fast | 5.72 / 5.97 GHz/V | 11.12 (28.53) | 816 (579) | 5.1, 35.8 CPU-min |

In parentheses are the figures of CI on 226c781. The transistors' trajectories are those of
that run to the last digit. With the core's gain the model overshoots at fast (-0.53 ps at
cycle 5 where the transistors read 1.27 ps), and its tail, already beyond model_tail's 50%
there, grows, because every 0.18 ps in the tail is 50 points of the transistors' 0.35 ps
excursion. model_tail stays open with the loop's redesign.
