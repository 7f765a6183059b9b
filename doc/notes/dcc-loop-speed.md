# dcc: the corrector settled too slowly for a bench of 32 seeds a corner

**Failure.** With the first cut (4 uA tail, 0.75 pF on VTN, a 5 ns sensor) the corrector
needed about 300 ns to settle (doc/notes/dcc-settling.md), and that transient costs about
0.65 CPU-seconds a nanosecond even at a 4 ps step. Two sources and 16 seeds at a corner
would have taken over 100 CPU-minutes. A second cut (8 uA tail, 50 fF on VTN, Ctp 25 fF,
one 0.5 ns sensor section) settled in about 15 ns from the neutral trim, but a seed started
from the drawn cells' settled state still moved 0.05 to 0.1 points of duty after 10 ns, and
a third (30 fF on VTN, Ctp 15 fF) rang: the 55% source at slow went 50.48, 50.33, 50.37,
50.45, 50.51% over successive nanoseconds.

**Cause.** The loop's crossover was set by gm over the whole capacitance of VTN, and Ctp
(VTP's decoupling to VDD, behind 5 kOhm) adds to Cint at the loop's frequencies. The
ringing came from the sensor: the input pair's gate (24 fins at L = 500 nm, about 17 fF)
sat behind 50 kOhm of sensor resistance, a delay of about 1.1 ns against a crossover near
0.7 Grad/s. An AC run of the sensor alone gave its -3 dB point at 273 MHz.

**Fix.** The pair at L = 250 nm (about 9 fF of gate, threshold sigma 1.7 mV), two sensor
sections of 20 kOhm (10 fF, then the pair's gate), Cint 40 fF and Ctp 15 fF, and the
tail at 8 uA (NB's 0.24 uA a fin, 32 fins at L = 1 um). The sensor's -3 dB point is then
about 0.9 GHz, and from the neutral trim the corrector comes within 0.1 points of its
settled duty in 2.2 to 4.2 ns without ringing (settle_ns at slow and fast, bench dcc on
commit ddbabbc). The corrector's supply draws 3.8 uW at slow and 5.2 uW at fast.
