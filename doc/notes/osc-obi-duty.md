# osc bench: OBI's duty at the loop's operating point

The osc bench reads OBI, the vco's output buffer node, at the band and control voltage that
give 7.75 GHz nearest mid-range. They come from the bench's own band table, linear between
its levels, so the run lands within 1.5% of 7.75 GHz. The point is run once at a 1 ps cap
and read over 8 whole cycles after the bench's usual settling.

| corner | band | VCTRL (V) | frequency (GHz) | OBI duty (%) | rise, fall 10-90% (ps) | CPU-minutes |
|---|---|---|---|---|---|---|
| tt | 15 | 0.3220 | 7.782 | 50.00 | 11.0, 10.2 | 5.6 |
| slow | 2 | 0.3770 | 7.867 | 50.75 | 14.8, 13.5 | 5.7 |
| fast | 36 | 0.3427 | 7.785 | 50.30 | 8.2, 8.0 | 6.9 |

These are signoff sim runs of the osc bench on the schematic on commit b8eb8bd, three
workers, on a loaded machine. The CPU-minutes are the whole bench's, the band table
included; earlier runs of the same bench read 3.5 (tt), 5.6 (slow) and 6.0 (fast).

OBI stays within 45-55% at every corner, so the dcc bench's 45% and 55% sources cover it.
The dcc bench's source has OBI's edges at tt (10 ps 10-90% at the outbuf's input at every
corner), so it is slower than OBI at fast and faster at slow.

A hand run of the bench's obi_run at tt (band 13, 0.35 V, 8.36 GHz) read 50.287% at a 1 ps
cap and 50.293% at 0.5 ps.
