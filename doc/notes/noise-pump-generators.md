# Noise estimate: the pump's noise by part counted twice (fixed)

**Failure.** The bench's line of the pump's white current noise by part read "bias 1%,
compensator 3%, pump 196%" at tt.

**Cause.** With a summary interval, ngspice's noise plot holds each device's total
(onoise_n.xcp.nsrc) and, beside it, each of its generators (onoise_n.xcp.nsrc_id,
_1overf, ...). The split added both.

**Fix.** A vector counts as a device's total unless another vector's name followed by an
underscore begins it. The split now reads bias 1%, compensator 1% and pump 98%. The jitter
figure itself uses the deck's output spectrum and was not affected.
