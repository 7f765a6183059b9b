# Model: no cold start locked with the first retuned filter (open)

**Failure.** The model bench's cold starts (logic in Icarus around the model, 16 ratios)
on the second tt block run (autssp.blocks.measure, schematic) with the filter of
spice/lpf.sp attempt 1 (R1 120 Ohm, C1 400 pF, C2 10 pF) ended in CAL_FAIL at every
ratio. The same parameters with the first filter (R1 1.3 kOhm, C1 50 pF, C2 2.5 pF)
locked all 16 ratios within 2.95 us (2.24 us at N = 31), although that filter leaves the
sampler loop itself unstable in the linearised sense. With the new filter the linearised
sampler loop gives 7.1 to 15.2 MHz and 56.8 to 60.8 deg over N = 16..31.

**Cause.** The frequency-locked helper shares the filter. Its gain is the dead-zone pump's
current (67 uA up, 74 uA down) over 2 pi N, so with R1 cut to 120 Ohm and C1 + C2 grown
eightfold its crossover fell from 2.3 MHz (N = 31, 38 deg) to 0.7 MHz (11 deg), far below
the filter's zero at 3.3 MHz. Run alone in the model with the narrow dead zone, the FLL
rings with a period of about 800 ns and is still 0.03% off after 10 us, with FLLACT set
every few cycles, so the sequencer's FLL wait times out.

**Fix.** Open. The FLL needs its proportional step I R1 back (about 90 mV with the first
filter, 8 mV now): a larger dead-zone pump current while DZW is low, or a larger R1 in the
FLL phase, or a lower sampler-pump gain (pulse width or pump current) so that R1 can stay
near its first value. Note also that t_precharge is still the plan's 85 ns while C1 + C2
grew eightfold.
