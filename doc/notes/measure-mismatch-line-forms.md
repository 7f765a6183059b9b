# measure: mismatch sampler skipped indented devices

**Failure.** `with_mismatch` found transistors with `^(N\S*)\s`, anchored at column 0.
ngspice takes indented element lines as elements (checked here: a deck with `  R1 a 0 1k`
under a 1 V source draws 1 mA), so an indented transistor got no delvtrand and a mismatch
run would have read it as perfectly matched, silently. Separately, the check for an
existing delvtrand searched the whole line, so a device whose comment merely named
delvtrand was refused.

**Cause.** The device pattern and the delvtrand check were written for the line form of
the cells then in spice/, not for every line form that ngspice accepts.

**Fix.** The pattern is `^\s*(N\S*)\s`; the delvtrand check reads only the part of the line
before ` ; `. tests/cases/mismatch_cell.sp holds an indented device and a commented-out one;
the cells in spice/ give the same device counts as before (no indented devices there).
