vcmt_supply, attempt 3: the earlier start-up pull-down
======================================================

With the cell of attempt 1 and the start-up's pull-down back at 1 by 0.5 um, VCMT was unchanged (0.340 to 0.354 V) and the dac bench converged at slow_cold, but the model's array deck still fell back to a transient operating point at some trim codes and the vcmt_loop bench printed no recovery time at slow_cold. The cascoded core with the earlier replica (I*R + Vgs) converged but gave VCMT of 0.27 V at fast_hot. Not kept, and the cell is as it was before these attempts.
