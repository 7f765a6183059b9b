# lockdet: the compare window moves with mismatch

**Failure.** The first offset run ramped VSAM of every seed's copy from the moment the
drawn copy's input switch closed. Two of 16 seeds (4 and 12, tt) never decided within
the ramp: their third stage stayed low from the start of the window.

**Cause.** The window's edges come from RC delays into one-fin inverters. A slow ramp
crosses an inverter's trip point late or early by its threshold offset, so a copy's
window opened up to about 0.1 ns after the drawn copy's. The ramp was then halfway up
before that copy's switch closed, and its comparator saw VSAM above its threshold from
its first moment.

**Fix.** Each copy now has its own ramp, which starts when its own switch closes, and
is read inside its own window. With that, all 16 seeds decided (offset sigma 3.4 mV in the
hand run, 4.1 mV under signoff at tt). The spread matters little to the cell: the
switch closes 221 ps after PULSE has fallen at fast and the latch closes 600 ps before the
sampler tracks again at slow, against about 0.1 ns of spread.
