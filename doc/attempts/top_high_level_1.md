# top_high_level, attempt 1: three fast buffer stages

With the five-stage buffer, the pulse at band 7 near the top of the control range held only 88 % of the supply at slow_hot. Three fast stages in its place held near 100 % on a replay bench with estimated wiring (schematic).

With the drawn core and the ring at 1.25 times the masters, the top is 1076 MHz at slow_hot and 1056 MHz at slow_cold, and there the pulses hold 57 % and 66 % of the supply (CI run of commit 0d56472). See `doc/failures.md`, entry "Five-stage buffer".
