# Production trim

The sensor is trimmed at two temperatures. Each part gets one array word, written to the TRIM pins, and two coefficients, A and B, that the host applies to every reading as T = A mu + B, where mu is the conversion code divided by the number of cycles.

## Procedure

1. Hold the part at 25 C with the nominal word (32) and read one 8192-cycle conversion (LENGTH = 0).
2. Hold the part at 60 C with the same word and read a second 8192-cycle conversion.
3. From the two readings and the model, compute the part's PTAT error of VBE and the array word that nulls it. A part beyond the array's range is clamped to word 0 or 63 and flagged.
4. Write that word and compute A and B for it from the array's DC steps, so no third read is needed.

Only 8192-cycle conversions are used for trim reads, because one count at 128 cycles is about 5 C. Shorter lengths serve screening.

A single-point trim sets only the word, from the 25 C read, and keeps the nominal A and B.

## Procedure as code

Steps 3 and 4 are `two_point` in trim/procedure.py, and the single-point trim is `single_point`. Both take the reads at the nominal word with the die temperature as the tester believes it, and production's table of the array (trim/steps_tt.csv, the nominal part's mu at every word at 25 C and 60 C, written by trim/characterize.py from the extracted core at tt and 1.8 V).

From a read mu_k at temperature T_k we get S_k = alpha dVBE(T_k) / mu_k, and the part's mu at word w is predicted as 1/mu_k(w) = 1/mu_k + 1/mu_nom(w, T_k) - 1/mu_nom(32, T_k). The two-point trim picks the word whose predicted S equals the nominal S on average over the two insertions, and draws A and B through the predicted mu of that word at both insertions. The single-point trim picks the word whose predicted S equals the nominal S at its one insertion.

| result | meaning |
|---|---|
| word | array word to write to the TRIM pins |
| a, b | T = a mu + b for that word |
| clamped | the nulling word lies beyond 0 to 63, so the end word is returned |
| vbe_error_mv | the part's PTAT error of VBE at 25 C, as estimated from the reads |

A ValueError is raised for a code outside 0 to cycles (or a code of 0, which gives no ratio), a length other than 128, 512, 2048 or 8192 cycles, equal insertion temperatures, a nominal word outside 0 to 63, and a table without 64 finite ratios per temperature.

We null the mean error of S rather than its slope because the array's steps are nearly constant in S, not PTAT. From word 32 to either end the array moves S by about 22.7 mV, but changes its rise from 25 C to 60 C by only +0.42 mV (word 0) to -0.30 mV (word 63), about 0.003 mV per word near word 32. One count of an 8192-cycle read moves S by about 0.3 mV, so a word chosen by the slope would follow the quantisation of the reads (one count at 25 C moved a nominal part from word 11 to word 56). One word moves the mean of S by about 0.72 mV, so the word chosen from the mean moves by at most one word for one count. The two-point line then takes up the part's gain and offset, whatever its word.

## Insertion accuracy

The die temperature at each insertion must be known within 0.4 C. The fitted line passes through both insertion points, so their errors extrapolate to the ends of the range. With errors e25 and e60 at the two insertions, the reading error at temperature T is

    e(T) = e25 (60 - T) / 35 + e60 (T - 25) / 35

which is largest at 0 C when the two errors have opposite signs, 2.43 times the insertion error. At 0.4 C per insertion that is 0.97 C, which the budget below carries.

## Error budget

The plan's budget is on the left. The model bench (benches/model_bench.py) runs this procedure on every part it simulates, 3 corners with 8 mismatch seeds each, and its figures from the CI run of 2026-12-26 on commit 851efb0 are on the right. The model does not split the errors of a real part line by line, so its figures cover groups of lines.

| error source (0 to 70 C, after the two-point trim) | plan | model, 27 parts |
|---|---|---|
| quantisation of the two trim reads, extrapolated to 0 C | 0.2 C | |
| VBE curvature and beta against the linear map (alpha = 12) | 0.1 C | 0.01 to 0.10 C, map alone |
| OTA offset drift, charge injection and settling drift | 0.3 C | |
| dVBE ratio drift, the integrator's load on VEB, leakage at 70 C | 0.2 C | |
| array word predicted from its DC steps | 0.1 C | |
| all of the above, with exact insertion temperatures | 0.9 C | 0.10 to 0.47 C |
| die temperature at the two insertions (0.4 C each) | 0.97 C | |
| supply from 1.62 to 1.98 V, trimmed at 1.8 V | | within 0.22 C of the 1.8 V read |
| total, against the 2.0 C limit | 1.87 C worst case | 1.00 to 1.42 C |

The insertion accuracy dominates. With it, no part of the 27 comes within 0.5 C of the limit, and none was clamped or refused by the procedure (one seed at slow_cold was trimmed to word 0). The 1.0 C stretch row is out of reach without better insertion accuracy, since the insertion errors alone take about 0.9 C at 0 C. Note that the model takes both reads as noiseless, so the reads' code noise has no line yet (R26 and R29 in doc/design_review.rst).
