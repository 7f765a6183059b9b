# behav: repeated times in the loop's wrdata file

**Symptom.** check.py refused the first short run: time not strictly increasing.

**Cause.** wrdata prints 8 significant digits by default. Around XSPICE events ngspice
takes steps of 1e-17 s and less, so at 2 ns several rows printed the same time.

**Fix.** loop.sp sets `numdgt=12` before wrdata; check.py accepts a repeated time and keeps
the later row, and still refuses a time that runs backwards.
