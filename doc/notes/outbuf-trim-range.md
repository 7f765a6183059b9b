# outbuf: trim legs too weak for the corrector's range

Found in a DC-point sweep of the first design (hand-written bench: IN a 50%-duty 7.75 GHz pulse with
12 ps edges through 1 kOhm and 1 fF, the stated load on OUT, VTP = VTN = V held, tt).

- Symptom: output duty moved only from 52.8% (V = 0.05 V) to 47.1% (V = 0.65 V), and all of it
  between V = 0.25 and 0.45 V. A 45%-duty input lands near 44.5% at neutral, so the corrector
  would have run out of range at tt already, before corners and mismatch.
- Cause: in the trim stage S2 the core inverter (nfin 2/2, L = 20 nm) carried most of the
  drive, the legs (2 fins each, two in series) a small share; once one leg is off and the
  other is fully on, the edge shift is bounded by the leg-to-core drive ratio.
- Fix: weak core (nfin 1, L = 40 nm), legs of 6 fins (control and switch devices), S3 at
  4 fins so S2's edges are slow enough to shift by several ps. Measured range at tt with a
  50% input: 58.9% (V <= 0.15 V) to 39.3% (V >= 0.55 V), 48.9% at neutral (V = 0.35 V);
  outbuf and load 0.101 mW at 7.75 GHz.
- Second step, from the corner sweeps: with 6-fin legs the fast corner reached only +6.7%
  above neutral (50.1% -> 56.8%), while a 45%-duty input sits at 43.5% there and needs +6.5%:
  no room for mismatch. Cause: at fast the core inverter's share of the drive is larger.
  Fix: legs of 8 fins; fast range 41.8% to 58.1% with a 50% input (neutral 50.1%).
