hold_droop, attempt 2: two reset gates in series
================================================

In the same DC deck, a stack of two 12 um gates at the same on-resistance as one 6 um gate conducted 67 nA against 71 nA, because the node between them rises only 40 mV. Not taken.
