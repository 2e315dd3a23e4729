vcmt_supply, attempt 2: a weaker start-up pull-down
===================================================

With the cell of attempt 1 and the start-up's pull-down at 1 by 1 um, the operating point of the preamp_loop bench itself failed every DC method at slow_cold, so the bench printed no crossover, and the vcmt_loop bench's kick did not settle within 1 mV. Not kept.
