hold_droop, attempt 3: narrower bootstrapped gates and a higher VCMT
====================================================================

The hold bench takes VCMT from the bias cell. With 1 um reset gates bootstrapped to VCMT + VDD, ``signoff sim signoff/jinbridge.toml hold --corner fast_hot`` (schematic with the extracted array) gave 1.21 LSB, and 0.70 LSB once the VCMT buffer's tail was doubled, which raised VCMT from 0.324 to 0.331 V and the held top plate from -0.107 to -0.086 V. Kept. A cascoded bias with VCMT at 0.354 V then gave 0.39 LSB, but was not kept because the DC operating point of the DAC decks failed at slow_cold (see the three vcmt_supply attempts). The limit is 0.25 LSB.
