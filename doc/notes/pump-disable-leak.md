# Pump: disabled output device leaked into VCTRL

**Failure.** The first design kept the output devices' gates (Nupo, Ndno) at VREF all the time
and turned each path off by pulling its summing node away (Nupx, Ndnx). With VREF = 0.35 V
and VCTRL anywhere in 0.20-0.50 V, the gate sits 0.15 V above VCTRL's low end for the NMOS
(and 0.15 V below its high end for the PMOS), so the "off" device conducts from whichever
terminal is lower (higher). In the DC sweep (tt) the disabled down path pushed ~3 uA into
VCTRL at VCTRL 0.2 V, a current that would flow for 3.7 ns of every 4 ns period.

**Cause.** A fixed gate at mid-rail cannot hold a device off across a control range that
straddles the gate voltage.

**Fix.** The output gates are switched: GUP = VREF while UPEN is high and VDD while it is
low (Nupg, Nupf); GDN = VREF or VSS from DNENB (Ndng, Ndnf). A disabled output device then
has its gate beyond both terminals for every VCTRL in range. The off-path devices still take
the source current, so the sources keep running. Cost: four small switches, one inverter,
and gate charge drawn from VREF each cycle (not yet measured in a transient).
