# duty_mismatch, attempt 2: tap ratio for the nominal width

Every tap output stayed high 18 ps longer than half the period at 930 MHz, because the first tap inverter (2:1) tripped below the ring's A/B crossing, so every pulse came out 18 ps wide before any mismatch. The first tap inverter went to 3.0 to 1.2 um, which moved its trip up to the crossing. A 3.6 um PMOS overshot and collapsed the pulses at slow_hot.

The nominal duty error at tt is still about 1.25 % with the drawn core, so the mismatch draws still push most samples past 1.5 %. See `doc/failures.md`, entry "Tap high time longer than half the period".
