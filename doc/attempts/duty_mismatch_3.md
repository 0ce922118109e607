# duty_mismatch, attempt 3: full-swing buffer and even taps

Commit 3d3edba sized the buffer's first two stages for full swing at the slow corners and made the ON-side second tap inverter 0.87 of the OP side's, for the heavier TN net of the drawn cell. The spread of the eight outputs' duty fell to about 0.4 % at tt and 0.6 % at slow_hot.

In the CI run of commit 0d56472 (same circuit) the 20 samples at tt read 1.00 to 2.23 %, 16 over 1.5 %. The 200-sample record on commit 2320092 (same circuit) gives a duty sigma of 0.513 % about a mean of 1.061 %, 136 samples over 1.5 % (`doc/verification.md`). The nominal error takes most of the 1.5 %, so the row needs a smaller nominal error first, which the corners do not allow with this pulse path (`doc/failures.md`, "Duty trimmed by stage ratios" and "Duty missed at the slow corners with the drawn core").
