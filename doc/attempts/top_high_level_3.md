# top_high_level, attempt 3: full-swing buffer stages

Commit 3d3edba sized the buffer's first two stages for full swing at the slow corners (stage 1 at 5 um and 3.4 um, stage 2 pull-down at 4.6 um, stage 3 pull-down at 9.6 um). The 930 MHz pulses then hold 101 to 103 % of the supply at the slow corners, but the pulses at the top of the range, 116 ps wide at 1076 MHz, still reach only 57 % (slow_hot) and 66 % (slow_cold) in the CI run of commit 0d56472. A 6 um NAND pull-up, tried for faster edges, collapsed the pulses to 80 % at the slow corners. See `doc/failures.md`, entry "Duty missed at the slow corners with the drawn core".
