# duty_mismatch, attempt 1: three fast buffer stages

The five-stage output buffer, whose deliberately slow edges turned every threshold draw into pulse width, was replaced by three fast stages, each finger its own instance so that the fingers' length draws average out.

On a scratch bench that replays recorded tap waveforms into one NAND gate and one buffer at tt, the duty sigma of the NAND and buffer went from 0.43 % to 0.31 % over 16 seeds (schematic, estimated wiring).

The row was still missed with the drawn core: 16 of the 20 samples of the CI run of commit 0d56472 read over 1.5 %. See `doc/failures.md`, section "Mismatch and the top of the range", entry "Five-stage buffer".
