# measure: spur reader too slow as a direct DFT

**Failure.** The first `spur_dbc` evaluated the windowed DFT directly at 67 frequencies
(a 1/8-bin grid around the carrier and both sidebands). On a 200 ns waveform resampled at
2 THz (400 k points) a call took 3.4 s, nearly all of it in complex exponentials.

**Cause.** One complex exponential of the whole record for each grid frequency.

**Fix.** One FFT of the windowed record, zero-padded to a power of two of at least 8 times
its length (a grid of 1/8 bin or finer); the peaks are read from that. The same waveform
takes 0.4 to 0.5 s and reads the same to 0.001 dB. The record is capped at 2^20 points.
