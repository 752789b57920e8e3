# Crossed corners

The three corners of the specification pair slow transistors with cold and fast with hot. We also run each block's shortest bench at four crossed cases, where a block's weak point could hide between the corners. They run outside CI with `make crossings` (benches/crossings.toml adds the cases to the configuration), nominal devices, the core extracted from its layout and the other cells as schematics.

| case | process | temperature | supply | R and C |
|---|---|---|---|---|
| ss_hot | ss | 70 C | 1.62 V | high |
| ff_cold_low_supply | ff | 0 C | 1.62 V | low |
| ff_hot_high_rc | ff | 70 C | 1.98 V | high |
| ss_cold_low_rc | ss | 0 C | 1.62 V | low |

Figures from `make crossings` on 2026-12-25, with the trim array of attempt 4 (the design in CI):

| bench and figure | limit | ss_hot | ff_cold_low_supply | ff_hot_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| bias: start-up, worst of the three supply runs, us | at most 20 | 4.28 | 3.77 | 4.70 | 3.34 |
| core: trim_down, C | at least 5 | 6.61 | 5.00 | 6.41 | 5.37 |
| core: trim_up, C | at least 5 | 6.39 | 4.79 (missed) | 6.26 | 5.03 |
| core: trim_step, C | at most 0.25 | 0.2269 | 0.1774 | 0.2215 | 0.1953 |
| core: ratio against supply, C/V | at most 0.5 | 0.172 | 0.053 | 0.064 | 0.090 |
| ota: worst phase margin, deg | at least 60 | 76.5 | 68.2 | 77.3 | 60.6 |
| settling: emitter error at word 0, uV | at most 10 | 17.5 (missed) | 14.1 (missed) | 22.6 (missed) | 8.5 |
| preset: first decision after reset | 1 | 1 | 1 | 1 | 1 |

The bias row comes from the bench with its outage run and the start-up capacitor, run on 2026-12-26 with `signoff sim benches/crossings.toml bias --corner CASE --samples 0`. The OTA's row comes from the OTA with degenerated mirror loads (code noise attempt 3 in doc/failures.md), run on 2026-12-26 with `signoff sim benches/crossings.toml ota --corner CASE --samples 0` at each case. The OTA before that change read 73.5, 67.2, 73.6 and 65.9 deg. The preset row was not run again with the new OTA at the crossed cases.

Every block works at every case, and two rows miss. The trim range is narrowest with fast devices in the cold, where trim_up reads 4.79 C and trim_down 5.00 C. The array of attempt 3 read 4.98 and 5.16 C there (core bench, same case), so that case missed before attempt 4 as well, by less. CI now judges the array in that case itself, at ff with low R and C and 0 C at 1.62 and 1.98 V, nominal and over the 8 seeds, and at tt and 0 C over the 8 seeds (the rows *_fast_cold and *_typical_cold_mismatch of signoff/thermometer.toml). Over the seeds trim_up reads 4.45 to 5.13 C at ff and 4.74 to 5.33 C at tt, and trim_step at most 0.230 and 0.243 C. The cause is the short fixed device of the array, and three attempts with long fixed devices are recorded in doc/failures.md. The emitter settling misses at three cases, for the reason given at slow_cold in doc/failures.md: VEA's tail after a packet and the shift of the unit gate. Both stand in signoff/pending.
