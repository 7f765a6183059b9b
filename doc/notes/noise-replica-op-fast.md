# Noise estimate: the device copies had no operating point at fast (fixed)

**Failure.** At fast the .noise deck of the device copies (816 transistors, each held at
one bias point by its own sources) logged "Dynamic gmin stepping failed", "True gmin
stepping failed" and "source stepping failed", then fell back to a transient operating
point that had not finished after more than 4 CPU-minutes. The same deck took 5 s at tt and
slow.

**Cause.** A band bank leg held off by its code (Nh5 of band 36, gate and source at vdd,
about 20 pA at -40 C) has no operating point at some drain voltages (0.40 V and 0.65 V
failed alone, 0.60 V and 0.70 V converged). Its current of tens of picoamperes lies close
to the default absolute current tolerance of 1 pA, and with 100 pA it converges at once.
Every node of the deck is held by a source. A shunt of
1 to 100 GOhm on every node cured the leg alone but not the whole deck, and gmin, itl1,
reltol and noopiter did not help.

**Fix.** The copies' decks run with abstol=1e-10 and a 10 GOhm rshunt on every node. The
off leg then converges at once, and the whole deck at fast takes 7 s of CPU. The shunts add
4kT/R of 1.3e-30 A²/Hz at -40 C against 1e-23 A²/Hz of device noise, and 0.1 nA at most
to a drain current, against the buffers' drive of some 100 uA.
