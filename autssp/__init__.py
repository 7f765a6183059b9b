"""autssp: a sub-sampling PLL with a duty-cycle corrector (ASAP7 LVT, 0.7 V)."""
