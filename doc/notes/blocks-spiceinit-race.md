# Block runs: an oscillator run started without the kit's model (fixed)

**Failure.** One oscillator run of autssp/blocks.py (band 7, tt) ended with "Unknown model
type bsimcmg_va" and the whole measurement stopped.

**Cause.** The 64 band runs share one folder, three at a time, and each run rewrote the
folder's .spiceinit before starting. A run that started while another was rewriting it
read an empty file, so the compiled BSIM-CMG was never loaded.

**Fix.** The .spiceinit of a shared folder is written once, before its runs start.
