# top_high_level, attempt 2: a lower clip on the NMOS leg

The clip under the NMOS leg went from four to three times IBIAS. At slow_hot the top of the range went from 1099 MHz, where only five outputs still pulsed, to 1076 MHz with all eight pulsing (`pulse_top`, extracted core). The pulses there hold 57 % of the supply (CI run of commit 0d56472). A lower clip would take the top at the slow corners toward the 960 MHz that coverage needs, and the top at the fast corners down with it. See `doc/failures.md`, entry "VCTRL at its rail".
