# Loop bench: at fast the step's first cycles follow the preset's error (open)

**Failure.** The loop bench was run at every corner with coarser breakpoints in its
open-loop passes as well as in its closed loop (`signoff sim signoff/autssp.toml loop
--corner X`, commit 39e33d9, schematic). At fast its step error rose from 6.12% (CI on
commit 5ea188d) to 27.9%, over model_agreement's 20%, and tail_error_pct from 454% to
580%. At tt and slow the step error stayed at 5.73% and 8.80%. No circuit had changed. A second run with the
closed loop's coarser windows alone, and so with CI's preset, moved the fast corner's cycles
1-4 by 0.41 ps at most (doc/notes/loop-bench-cost.md), against 5.2 ps here.

**Cause.** The open-loop passes' frequencies moved by a few hundred kHz with their
breakpoints, and the preset with them. The closed loop starts with VCTRL and VC1 at the
preset, so a preset off the loop's own lock value adds a frequency step to the 20 ps phase
step. At fast the transistors' approach follows that frequency step:

| run | preset (V) | locked VCTRL (V) | preset less lock (mV) | transistors, cycles 0-5 (ps) | step_error_pct |
|---|---|---|---|---|---|
| CI, 5ea188d | 0.361155 | 0.360765 | +0.39 | 20.00 17.65 14.48 10.73 6.86 1.54 | 6.12 |
| 39e33d9 | 0.360875 | 0.360740 | +0.135 | 20.02 16.71 12.53 7.93 1.71 1.17 | 27.9 |

A quarter of a millivolt moved cycle 1 by 0.94 ps and cycle 4 by 5.2 ps. The model starts
at its own lock value with no frequency error and gives 20.02 17.42 14.19 10.65 6.85 2.88 on
the parameters of the 39e33d9 run. Drawn back to no preset error (3.7 ps a millivolt at
cycle 1), the transistors would reach about 16.2 ps at cycle 1, so the model's approach at
fast is slower than theirs. This agrees with its oscillator gain there, 4.65 GHz/V
against 5.8 to 6.3 GHz/V from the core's open-loop passes (doc/notes/model-loop-gain.md).
In CI the preset's error of +0.39 mV slowed the transistors' first cycles towards the model,
and that is part of the 6.12%.

The preset is off by a few tenths of a millivolt for two reasons. The secant through the
passes carries their frequency noise, and the closed loop runs about 2 MHz (0.03%) apart
from the open loop at the same VCTRL. For example, at fast the pass at 0.3606 V read 7.747 GHz,
and the closed loop locked at 0.360765 V, where the passes' line gives 7.748 GHz.

Started at its lock value plus the transistors' preset error, the model missed by more
(34.9% on the 39e33d9 run, 32.1% on CI's), because its gain at fast is about 0.7 of the
core's and it turns the same voltage into a smaller frequency step.

**Fix so far.** Both window changes were left out, so the preset, and the figures that
follow it, stay those of CI. The bench's step
still carries the preset's error, so model_agreement at fast depends on it. A preset from the
closed loop's own lock value, or a model whose oscillator gain at fast matches the core's,
would remove the dependence. The second is the open part of model_tail.
