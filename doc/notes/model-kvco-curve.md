# Model: a smooth oscillator curve raised the step error at tt to 28% (taken later)

**Failure.** At slow the loop locks in band 2 at 0.342 V, 8 mV below the 0.35 V point of
the model's oscillator table, and the model reads the band's frequency by straight lines
between points 0.1 V apart. Its K_vco there is 3.57 GHz/V on one side of the point and
2.16 GHz/V on the other, where the transistor core measures 3.12 GHz/V (loop bench at slow
on commit c10eb55). That loop bench read step_error_pct 19.21% against 20%.

**Attempt.** `Params.frequency` in autssp/loop.py took a monotone cubic (scipy's
PchipInterpolator, clamped to the table's ends) through the same points, and
`linear.lock_vctrl` inverted it with brentq in place of `np.interp`. K_vco at slow's lock
point came out 3.23 GHz/V.

**Result.** The loop bench's transistor trajectories of a full run at every corner (the loop
bench on commit 0436ef1, schematic) were compared with the model's answer to the same step,
with the block runs of the model bench on commit e3b942c at tt:

| model's curve | step_error_pct at tt |
|---|---|
| straight lines | 15.87 |
| monotone cubic | 27.54 |

With the cubic, the model's period-2 cycle after the step grew from about 3 to 4.5 ps peak
to peak, where the transistors settle flat. The model's small-signal gain is already about
twice the transistors' (review R17), and at tt's lock point the straight lines happen to
read a lower K_vco than the cubic, which hides part of that excess.

**Decision.** The straight lines stay until the model's K_pd is brought to the transistors'
(R17). The cubic is the curve to take then. It is rebuilt by replacing the body of
`Params.frequency` with

```python
curve = PchipInterpolator(np.asarray(self.osc_vctrl, dtype=float), row)
v = np.clip(vctrl, self.osc_vctrl[0], self.osc_vctrl[-1])
return curve(v) if np.ndim(v) else float(curve(v))
```

and the last line of `linear.lock_vctrl` with
`brentq(lambda x: params.frequency(band, x) - f_out, v[0], v[-1], xtol=1e-9)`.

**Taken.** With the pump's table and the sampler curve corrected
(doc/notes/model-loop-gain.md), `Params.frequency` is now the cubic and `linear.lock_vctrl`
inverts it by brentq.
