# Production trim

The sensor is trimmed at two temperatures. Each part gets one array word, written to the TRIM pins, and two coefficients, A and B, that the host applies to every reading as T = A mu + B, where mu is the conversion code divided by the number of cycles.

## Procedure

1. Hold the part at 25 C with the nominal word (32) and read one 8192-cycle conversion (LENGTH = 0).
2. Hold the part at 60 C with the same word and read a second 8192-cycle conversion.
3. From the two readings and the model, compute the part's PTAT error of VBE and the array word that nulls it. A part beyond the array's range is clamped to word 0 or 63 and flagged.
4. Write that word and compute A and B for it from the array's DC steps, so no third read is needed.

Only 8192-cycle conversions are used for trim reads, because one count at 128 cycles is about 5 C. Shorter lengths serve screening.

A single-point trim sets only the word, from the 25 C read, and keeps the nominal A and B.

## Insertion accuracy

The die temperature at each insertion must be known within 0.4 C. The fitted line passes through both insertion points, so their errors extrapolate to the ends of the range. With errors e25 and e60 at the two insertions, the reading error at temperature T is

    e(T) = e25 (60 - T) / 35 + e60 (T - 25) / 35

which is largest at 0 C when the two errors have opposite signs, 2.43 times the insertion error. At 0.4 C per insertion that is 0.97 C, which the budget below carries.

## Error budget

| error source (0 to 70 C, after the two-point trim) | budget |
|---|---|
| quantisation of the two trim reads, extrapolated to 0 C | 0.2 C |
| VBE curvature and beta against the linear map (alpha = 12) | 0.1 C |
| OTA offset drift, charge injection and settling drift | 0.3 C |
| dVBE ratio drift, the integrator's load on VEB, leakage at 70 C | 0.2 C |
| array word predicted from its DC steps | 0.1 C |
| die temperature at the two insertions (0.4 C each) | 0.97 C |
| total, against the 2.0 C limit | 1.87 C worst case |

The budget lines are the plan's estimates. The model that checks them, with the trim procedure as code and the insertion error as an input, is not built yet, and neither is the supply term (a part trimmed at 1.8 V and read at 1.62 or 1.98 V). Both stand in the pending list.
