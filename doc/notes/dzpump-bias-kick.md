# dzpump: pump current drooped and kicked the shared bias

**Failure.** The first design took the pump straight from NB and PB: 280-fin L=1u output
devices (70 uA). A long DN pulse at tt started at 93 uA and drooped to 78 uA over about
2 ns, and NB moved with every pulse.

**Cause.** When a switch opens, the output device's drain runs to the rail and it goes
into deep triode; when it closes, the device returns to saturation and its gate charge
changes. That charge came from NB/PB, the node every other block mirrors from, and it
recovered through the bias diode's gm with a time constant of a few ns (0.6 pF of gate on
a 10 uA diode).

**Fix.** Each side mirrors a small L=1u device (32 fins, 8 uA, drain steady) into a local
L=60n diode and a 70-fin L=60n output (gain 8.75). NB and PB see no kick. The kick stays on
the local diode node, which recovers in about 100 ps. An intermediate try (L=100n, gain
17.5, 4 uA) peaked at 119 uA and took ~300 ps; the excess charge scales with the mirror
gain and the output gate area, not with any capacitance added to the node, so the lower
gain and shorter L were the fix.

**What remains.** Each firing still starts with a peak of ~110 uA that decays to the
~70 uA plateau within ~100 ps: a few fC extra per firing (figures in the header of
spice/dzpump.sp). Cost: 16 uA of static reference current (11 uW at 0.7 V).
