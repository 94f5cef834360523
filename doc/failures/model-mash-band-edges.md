# Band edges in the MASH term of the phase-noise plot

The phase-noise plot of the model bench at tt (run of 7697604, N = 29.92, loop gain x1.15) showed the
MASH term about 10 dB higher from 1.7 to 3.2 MHz than on either side. A MASH 1-1 with a white
second-stage error would rise smoothly there, at 20 dB a decade in phase before the loop's low-pass. The
redrawn plot is at N = 29.5 and has a similar edge at 0.97 MHz, this time a step down.

## Cause

The edges are in the modulus sequence, and the estimate shows them where they are. Near a simple
fraction p/q the first accumulator a repeats q values, and every q cycles the second accumulator moves
by s = frac(q a + (q - 1)/2). Its error then collects in bands near F_REF/q x (m + j s) instead of
spreading evenly. The word's rounding and the dither's half LSB make s creep, so every band sweeps, and
a record of 2^17 cycles (1.05 ms) holds only part of the sweep.

At N = 29.92 (q = 25) the creep is 0.78 LSB a cycle and s runs from 0.50 to 0.65 over the record. The
lowest band therefore covers 5 MHz x (1 - 0.65) = 1.74 MHz to 2.5 MHz, and its mirror runs on to 3.25 MHz.
At N = 29.5 (q = 2) s moves from 0.5000 to 0.5078, and the j = 2 product lies from 0 to 0.97 MHz.

A Python copy of scarlo_mash, which gives the Icarus run's moduli bit for bit, was run for 2^23 cycles
at N = 29.92 and cut into records of 2^17 cycles. The measured rise is where a nine-bin running mean of
the spectrum against the textbook first passes 0 dB above 0.3 MHz.

| Record | s | Predicted lowest band (MHz) | Measured rise (MHz) |
| --- | --- | --- | --- |
| 0 (the first) | 0.500 to 0.652 | 1.74 to 2.50 | 1.77 |
| 1 | 0.652 to 0.804 | 0.98 to 1.74 | 1.01 |
| 8 | 0.718 to 0.871 | 0.65 to 1.41 | 0.69 |
| 32 | 0.374 to 0.526 | 1.87 to 2.50 | 1.90 |
| 63 | 0.098 to 0.250 | 0.49 to 1.25 | 0.53 |

Welch segments of 2^12, 2^14 and 2^16 cycles give the same step on record 0 (-3.9 to -3.8 dB against
the textbook from 1.0 to 1.6 MHz, +3.6 to +4.3 dB from 1.8 to 2.4 MHz), and so does one periodogram of
the whole record, so it is no segment, window or grid effect. The record's total power is the textbook's
(1.002 times one sixth of a period squared), only redistributed. At a busy fraction (N = 29.618) the same
copy follows the textbook within 0.4 dB from 100 kHz to 40 MHz, so the pipelined second stage cancels
the first stage's error as it should. At N = 29.5 the band moves up by 0.97 MHz a record (0.97 to 1.95
MHz in record 1, 1.95 to 2.92 MHz in record 2) and stands 10 to 11 dB above the textbook, as predicted.

## Effect on the jitter figure

Because the bands sweep, the MASH term depends on which part of the sweep the record holds. The table
gives it over 64 consecutive records (67 ms) from the bench's start, at each channel's largest loop gain
of the tt run of c6ea79a and its measured DAC pole (16.83 MHz).

| N | Loop gain | First record (ps) | Least record (ps) | Largest record (ps) | Whole 67 ms (ps) |
| --- | --- | --- | --- | --- | --- |
| 28.8 | x0.997 | 0.643 | 0.532 | 1.177 | 0.781 |
| 29.023 | x1.005 | 0.756 | 0.750 | 0.770 | 0.761 |
| 29.24 | x1.013 | 0.780 | 0.633 | 0.797 | 0.762 |
| 29.4 | x1.016 | 0.461 | 0.461 | 0.690 | 0.594 |
| 29.5 | x1.008 | 1.059 | 0.346 | 1.648 | 0.751 |
| 29.84 | x1.021 | 0.746 | 0.553 | 0.795 | 0.745 |
| 29.92 | x1.017 | 0.768 | 0.637 | 0.781 | 0.747 |

At N = 29.5 the first record starts exactly at s = 0.5, where the j = 2 product sits inside the loop
band. With the largest record there the total at N = 29.5 would be about 1.76 ps, and with the whole
67 ms about 0.97 ps, the other terms kept. At N = 28.8 the first record lies below the 67 ms value.
Before e879851 the jitter row took the first record alone, which is neither the worst time nor the
average over time.

## What the jitter row takes now

Since e879851 the bench runs the RTL MASH in Icarus for 2^19 cycles (4.2 ms) at each channel and cuts the
run into 16 consecutive records of 2^15 cycles. The MASH term is computed for every record at every loop
gain, and the row takes the worst record. The other sources do not depend on the record, so they are
computed once over the whole run. The bench prints each channel's least and largest record, and the
worst record's index and MASH term beside jitter_ps.

We chose the shorter records to keep the Icarus run at 2^19 cycles, because the RTL MASH costs about
0.9 CPU seconds per 2^17 cycles and channel, and 16 records of 2^17 would add about 1.6 CPU minutes a
corner. A record of 2^15 cycles still holds three Welch segments of 2^14 cycles, so the spectrum's grid
and its low end are unchanged. Four consecutive 2^15 records make up one 2^17 record. We ran the
bench's Icarus MASH for 2^23 cycles at each channel, which reproduces the table above, and in all 448
records of 2^17 cycles the worst of their four 2^15 parts came out within 0.002 ps of the whole or above
it. Over the 67 ms the worst 2^15 record is at most 0.03 ps above the worst 2^17 record (1.653 against
1.648 ps at N = 29.5, 0.793 against 0.770 ps at N = 29.023), so the shorter records add little
estimation noise to the worst.

The table gives the row's records in the tt run of e879851. The last two columns come from the
2^23-cycle runs, at the same loop gains and DAC pole.

| N | Loop gain | Least of 16 (ps) | Worst of 16 (ps) | Worst record | Worst 2^17 record in the same 4.2 ms (ps) | Worst 2^17 record in 67 ms (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| 28.8 | x0.997 | 0.520 | 0.687 | 3 | 0.647 | 1.177 |
| 29.023 | x1.005 | 0.719 | 0.777 | 2 | 0.762 | 0.770 |
| 29.24 | x1.013 | 0.580 | 0.799 | 7 | 0.784 | 0.797 |
| 29.4 | x1.016 | 0.393 | 0.679 | 15 | 0.672 | 0.690 |
| 29.5 | x1.008 | 0.626 | 1.272 | 4 | 1.231 | 1.648 |
| 29.84 | x1.021 | 0.738 | 0.782 | 15 | 0.768 | 0.795 |
| 29.92 | x1.017 | 0.568 | 0.792 | 4 | 0.781 | 0.781 |

## Still open

The 16 records cover 4.2 ms, while the sweep at N = 29.5 takes about 67 ms and at N = 28.8 about 39 ms.
The worst 2^17 records of the 67 ms (1.648 ps at N = 29.5 in record 61, 1.177 ps at N = 28.8 in record
53) are outside the row's run, so the row is the worst over its first 4.2 ms, not over the whole sweep.
With the 67 ms worst the tt total at N = 29.5 would be about 1.76 ps, still under the 2 ps limit.
Covering the whole sweep would take 2^23 cycles a channel, about 7 CPU minutes a corner in Icarus.

## Also found and fixed

Welch on the time error itself read the first bin (7.6 kHz) about 25 dB high on an ideal MASH 1-1 at a
busy fraction, and 17 to 22 dB high at 10 kHz after interpolation. The per-segment detrend undoes the Hann window's
cancellation of each segment's end-to-end step, which dominates where the spectrum falls as f^2. The plot
showed it as a MASH term rising again below 20 kHz. mash_psd now estimates the running sum of the error,
which is flat for a MASH 1-1, after a quadratic fit over the whole record has taken out the dither's
mean, and shapes it back by |1 - z^-1|^2.

On the same sequences the two estimates give MASH terms within 0.00001 ps of each other at all 21 lock
runs' channels and gains, so the jitter figure does not move. tests/test_noise_budget.py holds an ideal
MASH 1-1 at a busy fraction, with and without one LSB of dither, to the textbook within 0.6 dB in every
band from 100 kHz to 40 MHz, 0.5 dB across 1 MHz, 3 dB at 10 kHz (where the old estimate fails) and 3%
in total power. A creeping 23/25 must show its band edge at 1.75 MHz, within 0.1 MHz.

## Runs

`signoff sim signoff/scarlo.toml model --corner tt` on c6ea79a, model fitted to the schematic, 6.37 CPU
minutes: jitter 1.224 ps at N = 29.5 and loop gain x1.008 (MASH term 1.059 ps), the same as the run of
29e9072. The plot in doc/plots was redrawn from this run.

The model bench on e879851 at each corner, model fitted to the schematic, gives the figures below. The
worst record is record 4 at N = 29.5 at every corner (cycles 131072 to 163839), and every lock run held
its lock.

| Corner | Jitter (ps) | Loop gain | MASH term (ps) | Lock time (us) | Bench CPU minutes | MASH and budget CPU minutes |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.412 | x1.008 | 1.272 | 35.31 | 8.00 | 0.48 + 0.02 |
| slow | 1.492 | x1.055 | 1.337 | 35.36 | 7.90 | 0.48 + 0.02 |
| fast | 1.392 | x0.992 | 1.248 | 34.04 | 8.57 | 0.46 + 0.02 |

The same bench at tt on 4c347fb, before the change, took 6.48 CPU minutes, of which the MASH run took 0.12
and the budget 0.01. The change therefore adds about 0.37 CPU minutes a corner. The other parts, which it
does not touch, took 1.1 CPU minutes more in the run of e879851, which ran beside other benches.
