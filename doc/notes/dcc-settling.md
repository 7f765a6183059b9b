# dcc: the first design settled too slowly to be simulated

- Symptom: the first integrator (1 uA tail, 1.5 pF, RC sensor of 100 ns, then 20 ns) moved
  VTN by only 35 mV in the first 100 ns with a 45%-duty input at tt (duty 43.5% -> 46.7%);
  its linear time constant was ~150 ns on top of a slew-limited start, about 1 us to settle.
  100 ns of that transient (outbuf, dcc and the extracted kit load cells, 0.5 ps steps) took
  5 minutes of ngspice time, so a 16-seed, three-corner corrector bench could not afford it.
- Cause: the tail current set both the slew rate (I/Cint = 0.7 mV/ns) and gm (~15 uS), and
  the slow sensor pole forced a low crossover for phase margin.
- Fix: 4 uA tail (gm ~60 uS, slew 5 mV/ns), Cint 0.75 pF, sensor tau 5 ns (ripple 4.5 mV p-p
  on SEN at 7.75 GHz, averaged by the integrator), VTP's RC 1 ns. Crossover ~50 Mrad/s, with
  the sensor pole 4x above it. Measured at tt, 45% input: 49.8% at 100 ns, 50.3% at 300 ns.
  dcc power 2.3 uW from its supply at tt (the sensor resistor's ~5 uW is drawn through CLK).
