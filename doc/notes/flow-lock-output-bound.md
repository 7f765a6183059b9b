# flow: the bound on REFLOST into LOCK and LOL read as -609 ps

**Symptom.** A first timing check of the SDC on the synthesised netlist (OpenSTA, both
corners) showed the paths from refwatch.reflost_div (DIV) to the LOCK and LOL pins at
-609 ps of slack under a `set_max_delay 1000`, with about 110 ps of real delay.

**Cause.** OpenSTA counts an output port's output delay inside a path delay bound: the
required time was 1000 - 1500 = -500 ps, because LOCK and LOL carry the 1500 ps output
delay of every control on REFD.

**Fix.** The bound is 2500 ps, which leaves 1000 ps inside the block as intended, and the
SDC says so beside it.
