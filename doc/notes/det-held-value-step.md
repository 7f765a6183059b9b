# det bench: the held value read 24 mV high at 5 ps steps

**Failure.** The det bench's held deck (refbuf, two samplers with their pumps, lockdet on
one) first ran with a 5 ps step cap. At tt the sampler input of 0.0306 V gave a held value
of 0.091 V, the two levels no longer bracketed lockdet's threshold, and the bench stopped
("VSOK read [1, 1]").

**Cause.** The hold step of the sampler (the charge of its switch and dummy as CKS falls,
an edge of a few picoseconds) is integrated wrongly when the step is wider than the edge.
The same deck read, for the two cycles, 0.0675 and 0.1230 V at 4 ps, 0.0655 and 0.1083 V
at 2 ps, and 0.0668 and 0.1082 V at 1 ps.

**Fix.** A dummy PWL source puts breakpoints 1 ps apart from 30 to 110 ps after each
reference edge, over the sampling edge, and the cap stays at 5 ps elsewhere. The deck then
reads 0.0667 and 0.1082 V, within 0.2 mV of the 1 ps run, and lockdet's threshold on the
held value came out 0.07560 V against 0.07564 V with a 2 ps cap (tt, hand runs). The
ideal-source decks do not need this: their threshold read 0.0696, 0.0698 and 0.0699 V at
5, 2 and 1 ps.
