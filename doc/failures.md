# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic simulations unless an entry says otherwise.

## gm/ID tool

**The kit's pfet_01v8 failed the monotonic gm/ID check.** The PMOS gm/ID curve rises again near threshold, by up to 2% for L of 0.5 um and more and up to 11% at L = 0.15 um, so a strict check rejected the kit itself. A rise under 20% is now accepted, and a target whose gm/ID is reached at more than one gate voltage fails with the band named (for example 17.36 to 17.43 1/V at L = 1 um).

**The first table build failed on short PMOS.** Every length had to reach a gm/ID of 20, but pfet_01v8 at L = 0.15 um peaks at 14 to 18 1/V at tt 70 C and at ff with |VDS| = 0.9 V. The coverage rule now asks for a peak of at least 12 1/V and a low end of at most 5 1/V.

**Level-1 devices rejected nf.** The square-law test card is a level-1 MOS, which does not take nf. The sweep deck now writes nf only for kit devices.

## Bias

**The bias current moved after sizing.** The PMOS mirror targets sat near the pfet gm/ID kink, where ID/W changes fast, so the tool turned W = 10 um into 23.87 um. IREF rose to 0.44 uA and VCM to 0.34 V. The source resistor (L = 585 um) and the VCM tap (L = 200 um) were tuned again.

**The VCM follower rang.** Uncompensated, its output impedance peaked at 470 kohm at 12 MHz. A 3.2 pF compensation capacitor slewed and left 2 to 4 mV at the end of a phase. A 15 x 15 um MIM capacitor with a 100 kohm series resistor settles the plate charge within 0.11 mV in 480 ns for loads of 0.1 to 0.4 pF.

**The bias stayed off after a short supply outage.** With the supply down to 0 V for 20 us and back in 1 us, the bias bench read 60 us or more from the return to the end of its run at tt and slow_cold (7.4 us at fast_hot), against 20 us. MSN, which releases the start-up, is gated by VBN, and only the subthreshold current of the diode XM1 drains VBN while VDD is at 0 V, so VBN still held 0.33 V (tt) and 0.40 V (slow_cold) when the supply came back, and the return lifted it further. MSN then held the start node at 0.3 to 0.5 V, too low for MS1 to pull the mirror gate down, and the multiplier sat near its zero-current state until VBN leaked away. The bench's ramps had always started with every node at 0 V, so it could not show this until it got an outage run. We tried three fixes before the one that stands (hand runs of the bias bench's circuit with the extracted core, outages of 0.5 to 200 us down to 0, 0.3 and 0.6 V):

- A low-threshold PMOS (pfet_01v8_lvt, W 4 um, L 0.35 um, gate and well at VDD) from VBN to VSS, which drains VBN whenever VDD falls below it. The 20 us outage came back in 3.4 to 4.6 us at the three corners and over the seeds, but outages of 0.5 to 5 us still failed at slow_cold, and at ff, 0 C, 1.62 V after 0.5 us. The mirror gate is the second node the start-up senses. It is pulled 0.3 to 0.5 V below ground as the supply falls, loses charge to the junctions there, and comes back only 0.35 V below VDD, so MSP's drive over VBN stays under its threshold.
- A native NMOS (nfet_03v3_nvt) from VBN to VDD with its gate at VSS, on at zero gate drive. It drained VBN to 0 V during the outage, but it also charged VBN from VDD during every ramp, and the slow 100 us ramp at tt then settled 14.4 us after its end instead of within it.
- A stronger MSP (L 1 um) against a weaker release (two W 0.42 um, L 20 um in series), with and without the drain above. Outages of 0.5 to 2 us still failed at ff, 0 C, 1.62 V.

The start node now has a 10 by 10 um MIM capacitor (CKICK) to VDD. A returning supply lifts it to most of the supply, whatever VBN holds, so MS1 pulls the mirror gate down at once, and the capacitor holds the kick until a running VBN turns MSN hard on. Every outage length and depth of the hand runs came back within 4.4 us at tt, slow_cold, fast_hot and ff at 0 C and 1.62 V, and so did returns with 30, 100 and 300 us ramps. The bias bench's own figures are in the datasheet.

The capacitor moved the figures of every mismatch sample that simulates the bias, although it changes no operating point. The kit's MIM model draws one random number for each instance, and the bias comes first in the benches, so every later device of a sample now gets the draw its neighbour had. In the CI run of 2026-12-26 trim_step over the seeds read 0.258 C at slow_cold (seed 2, the carry at words 7 to 8), where every seed had held, and the charge error's worst seed moved from -1.23 to -1.55 C. The same core bench with the capacitor taken out gave back the earlier draws exactly (0.2137 to 0.2465 C at slow_cold). The nominal part's trim figures did not move.

## Core

**trim_up missed at slow_cold (4.57 C, then 4.99 C).** A and B of the complementary array were first chosen from ideal ln I steps, but the reading shift per unit of ln I is about 17% smaller going up, because dVBE grows at high current in QB. Moving to A = 87 and B = 37 gives 5.13 C at slow_cold.

**The unit mirror ratio depended on current.** The unit diode was first sized from its own gm/ID target and came out much narrower than the unit sources, so the PMOS narrow-width effect made the unit current 15% low and distorted the trim range. The diode is now an exact copy of a unit source, and the scale is set by a 5:4 NMOS turnaround.

**trim_step misses 0.25 C (attempt 1 of the array).** The complementary array gives 0.318 C at fast_hot and 0.2500 C at tt, against the 0.25 C limit. Its steps are not geometric: they are largest at the ends of the range (words 0 to 1, then 62 to 63) and smallest near word 32, and the wide range that trim_down and trim_up need at slow_cold lifts both ends. At fast_hot 39 of the 63 steps are over the limit (doc/img/trim_step.png, from doc/plot_trim.py). This is the first of the three planned array designs and stays in the pending list.

**trim rows miss over mismatch (attempt 2 of the array).** Attempt 2 shapes the steps with temperature. The switched units (W 0.82 um, L 4.2 um) are narrower and shorter than the fixed ones (L 8 um, 78 on the diode side and 106 on the output side), so their current falls against a fixed unit's as temperature rises. On the schematic the nominal part meets all three rows at every corner (trim_step 0.208, 0.213 and 0.2365 C at slow_cold, tt and fast_hot, trim_up 5.37, 5.77 and above 6 C). Over the 8 mismatch seeds of the core bench (schematic, run of 2026-12-25) it does not:

| corner | trim_step, C | trim_down, C | trim_up, C |
|---|---|---|---|
| tt | 0.207 to 0.259, 2 over | 5.16 to 6.10 | 4.56 to 5.93, 2 under |
| slow_cold | 0.205 to 0.247 | 4.84 to 5.77, 1 under | 4.09 to 5.52, 4 under |
| fast_hot | 0.229 to 0.292, 7 over | 6.09 to 6.92 | 5.59 to 6.79 |

The same seed (3) gives the lowest trim_up at every corner and seed 1 the lowest trim_down.

**The trim range collapsed at low IREF (attempt 3 of the array).** The array's and the unit sources' cascodes took their gates from the IREF node, about 0.28 V below the array gate, and IREF spreads by about 20% over the seeds (274 to 492 nA at tt). At the low end the drop shrank to about 0.19 V, and at word 63 the unit source of QA had 53 mV across it against a saturation voltage of 77 mV (seed 1, tt, operating points of the bench's own sample deck). The shift of VEA from word 32 to 63 fell from 25.1 to 21.6 mV. A larger RACAS would have starved the bias block's IREF sink at slow_cold. Attempt 3 gives the cascodes a lower source-gate voltage (W 8 um, L 0.5 um, and W 12 um for the output cascode), makes the unit sources W 14 um, L 1 um so that their gm/ID moves little with the word, and builds each LSB of two switched devices of W 0.6 um, L 5 um, with 156 and 212 fixed units. Its figures over the 8 seeds (core bench, schematic, 2026-12-25):

| corner | trim_step, C | trim_down, C | trim_up, C |
|---|---|---|---|
| tt | 0.202 to 0.249 | 5.50 to 5.72 | 5.30 to 5.75 |
| slow_cold | 0.200 to 0.246 | 5.40 to 5.61 | 5.10 to 5.64 |
| fast_hot | 0.216 to 0.267, 1 over | 5.99 to 6.24 | 5.83 to 6.25 |

The nominal part gives 0.199, 0.202 and 0.213 C of step. The step of seed 2 at fast_hot is the carry at words 15 to 16 and 47 to 48, which moves 62 switched devices at once, so their random mismatch sets it. Thermometer-coded upper bits would keep every carry at 30 devices or fewer, and have not been tried. A unit source of W 30 um, L 2 um was tried first and failed Magic's latch-up rule LU.3 (P diffusion more than 15 um from an N tap).

**The fixed units made every core run slow (attempt 4 of the array).** The 156 and 212 fixed units of W 0.82 um, L 8 um gave the extracted core 676 devices, and one core bench run took 253 s on one core. No single larger device carries a whole number of them over 0 to 70 C at every corner. The narrow unit has a much lower threshold than a wide device (W 3.28 um, L 8 um carries 1.26 units, not 4, at tt and 27 C), and the closest of about 300 sizes swept (W 1.5 um, L 1 um) still drifts by 6%. A W 0.82 um device with L 0.89 um carries 14 units within 1.6% at the three corners' own temperatures, but drifts by 12 to 14% from 0 to 70 C within each corner, which would move a trimmed part's shift over temperature. So the switched unit was resized together with the fixed device, and the pair was chosen by how closely its ratio follows the old pair's from 0 to 70 C at all three corners. Three things went wrong on the way:

- A wide fixed device (W 12.8 um, L 3.5 um) sits far from the switched unit's threshold, so their ratio moved by 20% per 100 mV of array gate, which moves from word to word. trim_step at tt rose from 0.199 to 0.217 C (schematic).
- Fixed W 0.82 um, L 1.44 um with switched W 0.6 um, L 4.4 um held the nominal figures, but the switched unit's smaller area (2.64 against 3 um2) and the seeds' draws put 13 of 24 extracted seeds over 0.25 C, the worst at 0.302 C.
- Fixed W 2.28 um, L 0.95 um with switched W 0.7 um, L 4.1 um follows the old pair within 1.7%, and read 0.269 C at worst with 7 of 24 seeds over.

Attempt 4 keeps fixed W 2.34 um, L 0.95 um (about 14 units, 14 on the diode side and 19 on the output side) and switched W 0.75 um, L 4 um, which has the old switched unit's gate area. The pair follows the old one within 2.5% from 0 to 70 C at every corner. The extracted core has 298 devices, and one core bench run takes 39 s. Its figures over the 8 seeds (core bench, extracted core, 2026-12-25):

| corner | trim_step, C | trim_down, C | trim_up, C |
|---|---|---|---|
| tt | 0.213 to 0.252, 1 over | 5.67 to 5.81 | 5.44 to 5.72 |
| slow_cold | 0.214 to 0.246 | 5.49 to 5.63 | 5.20 to 5.53 |
| fast_hot | 0.236 to 0.276, 3 over | 6.25 to 6.42 | 6.04 to 6.32 |

The nominal part gives 0.200, 0.202 and 0.214 C of step, and trim_up 5.49, 5.28 and 6.10 C. Every step over the limit is a carry (words 7 to 8 and 15 to 16). The count over the limit is mostly the draw of the seeds. A model of the carries, with each switched device's current spread (5.7% for the old unit and 5.8% for the new one at tt) and each design's own nominal steps, gives a chance per seed of a step over 0.25 C of 10.5, 10.3 and 25% at tt, slow_cold and fast_hot for attempt 3, and 11, 10 and 30% for attempt 4. Attempt 3's own seeds had 1 of 24 over. The draw does matter: with two decoupling capacitors added to the drawn core, which renumbers the extracted devices and so changes every draw, the same array read 0.327 C at slow_cold (seed 3 of 8), where its own seeds read at most 0.246 C. A larger fixed device (W 4.68 um, L 1.9 um, four times the area) did not keep the shaping: with 22 and 30 of them the nominal step was 0.276 C at fast_hot against a trim_up of 5.89 C at slow_cold.

**The emitters settle too slowly on the extracted core at slow_cold.** With the drawn core in place of the schematic, emitter_settling at slow_cold reads 47.3 uV with the array of attempt 2 and 47 uV with attempt 3, against 8.7 uV for the schematic of attempt 3 (settling bench, 2026-12-25). The extracted core without its capacitances reads 6.1 uV, with only the capacitances on VEA and VEB 29.2 uV, and with all but those 25.7 uV, so no single coupling is to blame. Dropping the couplings between the emitters and the bias gates (IREF, ugate, ngate, agate) gave 41.5 uV, 2 pF on IREF or on ugate 35.3 and 41.5 uV, and moving the emitters' spines to the edge between supply spines changed nothing (47 uV). The crossed corners show the same at ff with high R and C at 70 C (25.8 uV with attempt 2), while the low R and C cases stay under 10 uV. It is not mended yet.

We traced it to two effects that add at the sampling instant (settling bench, slow_cold, word 0, hand runs of the bench's own deck with parts of the extraction changed):

| run | VEA after dVBE, uV | VEA after VBE, uV | VEB, uV |
|---|---|---|---|
| extracted core as drawn | 44.1 | 47.0 | 11.0 |
| bias gates held (1 uF on ugate, IREF, agate, ngate, ncas) | 35.4 | 37.7 | 3.9 |
| bias gates held, VEA wiring halved (22 fF) | 18.7 | 19.7 | 3.9 |
| bias gates held, no VEA wiring | 6.7 | 7.0 | 3.9 |
| no VEA wiring, bias free | 21.1 | 25.3 | 9.9 |

The first effect is the tail of VEA after a dVBE packet. The unit source gives QA 105 nA, so its emitter resistance is about 224 kohm, and in a dVBE cycle the 12-unit plate arrives at VEA from VEB, 50 mV higher. VEA then decays with a time constant of 65 to 80 ns (about 290 fF, of which the plate is roughly 210 fF and the extracted wiring 44.5 fF), and the window from the rise of PH1D to the sampling instant is only 440 ns. The error grows by about 4% for every fF on VEA, which is why each part of the extraction seemed to matter. With the bias held, VEA sits within 0.7 uV of its DC value at the end of PH2, so the periodic steady state is the DC point and the bench measures a real settling error.

The second effect is a shift of the unit mirror gate (ugate) of -35 to +15 uV that lasts over several cycles. The emitter steps reach IREF and ngate through the cascodes' Cgd and the extracted couplings (VEA to ngate 5.6 fF, IREF to ugate 8.0 fF), and ugate moves every unit current, so both emitters move by about 0.44 uV per uV of ugate. It is a common shift, so it barely moves dVBE, but the bench counts it. Holding only IREF (2 pF to VDD) left ugate moving by 20 to 35 uV.

Lengthening PH1 (the first settling attempt) does not help alone, because PH2 then loses the same time. With PH1 held 100 ns past the clock edge (an ideal source in place of CK at the PH1 gate) VEA after dVBE fell to 13.2 uV, but VEB rose to 23.6 uV, and 42.1 uV at 160 ns. With 2 pF on IREF and 4 pF on ugate, 120 ns of hold gave 8.9 uV on VEA and 19.3 uV on VEB. VEB is then most likely limited by the recovery of SUM, which reaches it through the 12 units of plate B during PH2 (SUM was not probed). With 60 ns of hold and the same two capacitors, VEB stays at 8.5 uV and VEA reads 17.5 uV, or 9.1 uV with the VEA wiring halved. Only that combination of all three met 10 uV, and with little margin, so a fix needs a shorter VEA time constant (more unit current, smaller plate units or much less VEA wiring) together with quieter bias gates, and no more than a small shift of the period toward PH1. None of these was checked at tt or fast_hot.

**More unit current mends the settling but costs trim_up (settling attempts 2 and 3).** The tail of VEA is set by QA's own current, so we raised the unit sources' share of the array current and decoupled ugate to VDD with MIM capacitors. Hand runs of the slow_cold settling deck on the array of attempt 4 showed that neither part works alone: 4 pF on ugate with the 3:2 turnaround read 33.4 uV, and a 3:3 turnaround (1.5 times the current) without the capacitor 40.6 uV. A 3:3 turnaround with 4 pF read 3.1 uV, but it took trim_up at slow_cold from 5.28 to 5.07 C on the nominal part, because QB runs further into high injection at the top words. A 5:4 turnaround (1.2 times the current) with two MIM capacitors of 26 by 26 um (about 2.7 pF) met the row at every corner (8.3, 2.3 and 1.9 uV at slow_cold, tt and fast_hot) and kept the nominal trim_up at 5.20 C, but over the mismatch seeds at slow_cold 3 of the first 5 read trim_up of 4.82 to 4.95 C. The same array with the capacitors and the 3:2 turnaround read a lowest trim_up of 5.17 C over all 8 seeds, so the loss comes with the current (signoff sim runs, extracted core, 2026-12-25). Neither change is kept. A fix needs a faster VEA without more current in QB, for example less plate capacitance switched onto VEA or a larger QB.

**trim_down and trim_up miss with fast devices in the cold (three range attempts, none kept).** The project rows at ff with low R and C and 0 C read trim_up 4.784 C at 1.98 V and 4.786 C at 1.62 V, trim_down 4.992 and 5.003 C, and over the 8 seeds at both supplies trim_up 4.45 to 5.13 C and trim_down 4.78 to 5.20 C. At tt and 0 C trim_up reads 4.74 to 5.33 C over the seeds (core bench, extracted core, `signoff sim signoff/thermometer.toml core --corner fast_hot --at temp=0 --at vdd=1.62,1.98 --samples 8` and the same at tt). DC sweeps of the two array devices at the array gate (tt, ss and ff at 0, 27 and 70 C) found the cause in the fixed device. At L 0.95 um its threshold follows the poly length, so at 0 C the switched-to-fixed current ratio is 12% lower at ff than at ss:

| fixed device (W x L, um) | ratio at ff over ratio at ss, 0 C | ratio at ff and 70 C over ss and 0 C |
|---|---|---|
| 2.34 x 0.95 (in the design) | 0.880 | 0.665 |
| 5 x 2.5 | 0.969 | 0.704 |
| 5 x 4 | 0.986 | 0.715 |

The switched unit cannot follow it to a longer length, because the temperature shaping exists only near L 4 um (at L 5 and 6 um the ratio from ss and 0 C to ff and 70 C becomes 0.85 and 0.96). Over the seeds the range also tracks the bias current (the same high-current seed is the worst in every run), the headroom of the unit sources and of the output cascode XMC2 at word 63 and 1.62 V, and QB's high injection at word 63. All three attempts use long fixed devices (W 5.08 um, L 2.5 um) and three switched devices (W 0.72 um, L 4 um) in each LSB, 189 in all, so that a carry's spread against the LSB is smaller. Figures are from the extracted core, and these runs and the comparisons with the design in them use the mismatch draws from before the bias's start-up capacitor:

| attempt | change | result |
|---|---|---|
| 1 | 54 diode-side and 84 output-side fixed devices, 3:2 NMOS turnaround | ff, 0 C: trim_up 5.08 C nominal at both supplies. slow_cold seeds: trim_up 4.82 C (seed 7), which holds at 5.20 C now. Emitter settling at slow_cold 29.4 uV |
| 2 | 52 and 86 fixed devices, 5:3 turnaround, RACAS L 755 um | ff, 0 C, 1.62 V: 5.28 and 5.19 C nominal, but trim_up 4.76 C at seed 7 |
| 3 | 50 and 84 fixed devices, 7:4 turnaround, RACAS L 755 um | every range row met at every case and seed (ff, 0 C: trim_up 5.24 to 5.45 C over 16 runs), but trim_step over the seeds 0.278 C at slow_cold (now 0.247 C), 0.325 C at fast_hot (now 0.276 C) and 0.290 C at tt, and emitter settling 65.2 uV at slow_cold (now 36.7 uV). DRC and LVS clean, 33604 um2 |

A wider range raises every step, and the binary carries (words 15 to 16 and 47 to 48 at 1.6 times the nominal step in attempt 3) set the spread over the seeds, so three legs a bit did not pay for it. The unit current at word 63 trades the range's spread against emitter settling at word 0. None of the attempts is kept, and the five cold range rows stay in signoff/pending with the present array's figures. Thermometer-coded upper bits, which keep every carry small, together with the long fixed device, are not tried yet.

## OTA

**The input-range figure read 0.07 V at slow_cold.** It came from a follower-gain method that took common-mode gain for a loss of gain. Measured as loop gain at 10 Hz the margin above VCM is 0.16 V, and the OTA was not changed for it.

**Phase margin dropped to 63.5 degrees at fast_hot.** The Miller capacitor had been cut from 140 to 120 fF for bandwidth at slow_cold. The nulling resistor was lengthened (about 143 kohm), which gives 76 degrees at fast_hot in the worst configuration.

**Code noise misses 0.1 C rms (attempt 1).** The model bench read noise_rms_c of 0.188, 0.185 and 0.192 C at tt, slow_cold and fast_hot (nominal part) against the specification's 0.1 C. The largest term is the OTA's 1/f noise left after the single chop at N/2 (0.157 to 0.158 C), then the OTA's white noise (0.081 to 0.097 C), the emitters (0.049 to 0.052 C) and kT/C (0.012 to 0.017 C). Two changes were tried.

The OTA's term had been taken from its own output in unity gain through the reset switch, integrated to 10 GHz. A packet's charge is fixed by SUM when PH2 ends, and in PH2 the loop has a feedback factor of about 8/21 and the plate and Cint as load. The model's OTA noise run now holds the part in PH2 of a one with RST open (the 13 plate units on SUM, Cint to OUT, the comparator on OUT) and reads the noise at SUM. A 1 Gohm resistor across Cint gives SUM its DC path, and it makes 3e-6 of the noise at SUM (the bench fails above 1%). We tried 1 Tohm first, but the leakage at SUM then held OUT at the rail. The 1/f weighting by the chop is kept. With the circuit unchanged the figures are (model bench, nominal part, 2026-12-26):

| corner | noise_rms_c, C | OTA white, C | OTA 1/f, C |
|---|---|---|---|
| tt | 0.164 (was 0.188) | 0.030 (0.087) | 0.152 (0.158) |
| slow_cold | 0.165 (0.185) | 0.029 (0.081) | 0.154 (0.158) |
| fast_hot | 0.163 (0.192) | 0.033 (0.097) | 0.151 (0.157) |

The 1/f term barely moves, because at low frequency SUM follows the OTA's input noise in both configurations. Below 1 kHz the NMOS mirror loads XM3 and XM4 (W 0.51 um, L 2 um) make 88% of the OTA's own noise at SUM at tt, and the input pair 12%. So we lengthened the mirror loads through the gm/ID tool. This cuts the 1/f noise but moves the mirror pole down toward the loop's crossing in the reset cycle (6 to 12 MHz), where the OTA is in unity gain through the reset switch. Every candidate lost the phase margin there (OTA bench at fast_hot, and the model's noise run at tt by hand with the code noise formula, 2026-12-26):

| XM3 and XM4 | phase margin at fast_hot, deg | OTA 1/f at tt, relative |
|---|---|---|
| gm/ID 15, L 2 um, W 0.51 um (as is) | 67.4, seeds from 60.9 | 1 |
| gm/ID 15, L 4 um, W 1.01 um | 60.0, seeds from 54.5 | 0.58 |
| gm/ID 8, L 8 um, W 0.48 um | 54.0 | 0.45 |
| gm/ID 10, L 8 um, W 0.75 um | 52.8, seeds from 47.5 | 0.43 |
| gm/ID 12, L 8 um, W 1.14 um | 51.5 | 0.42 |

With gm/ID 10 and L 8 um the model bench meets the row, at 0.090, 0.089 and 0.090 C at tt, slow_cold and fast_hot (OTA 1/f 0.066 to 0.067 C, white 0.027 to 0.030 C), and the preset bench still reads a one at all four seeds at tt. trimmed_error moves from 1.10 to 1.20 C at tt and from 1.13 to 1.30 C at fast_hot. The OTA bench misses ota_stability at every corner, with 55.9, 58.8 and 52.8 degrees nominal at tt, slow_cold and fast_hot, and 49.8, 51.8 and 47.5 degrees at the worst of 8 seeds. The mirror loads stay at gm/ID 15, L 2 um, so code_noise stays missed at about 0.165 C. XM6A and XM6B were not changed. A fix needs the mirror's 1/f noise cut without a slower mirror pole in the reset cycle, or the chop to remove more of the 1/f noise than one swap per conversion does. Neither has been tried.

**The long mirror with a retuned compensation leaves an offset the chop cannot cancel (code noise, attempt 2).** XM3 and XM4 went to gm/ID 8 and L 8 um (W 0.48 um), the Miller capacitor from 7.8 to 9 um a side and the nulling resistor from l 220 to 250 um, with XM6A and XM6B unchanged as in attempt 1. The model bench met code_noise at 0.091, 0.090 and 0.091 C at tt, slow_cold and fast_hot (OTA 1/f 0.068 to 0.069 C). The OTA bench met ota_stability at fast_hot with 67.3 degrees nominal and 63.6 at the worst of 8 seeds, and hand runs of its deck read 70.1 degrees at tt and 72.4 at slow_cold. The PH2 crossing fell to 3.28 MHz at fast_hot against 4.28 MHz. It was not kept, because the gain stage no longer matches the mirror loads. X must sit at XM6's own VGS, 0.13 V below the diode, and the first stage's imbalance then leaves about -0.6 mV at SUM in both chop states. The chop swaps the mirror's roles but not this imbalance, so the offset keeps its sign and adds charge to every packet. In the model's charge runs the charge error moved from -0.52 to +2.91 C at tt (35 C), the trim word from 29 to 49 and trimmed_error from 1.15 to 1.44 C (1.60 C at fast_hot). Long gain devices that match the loads have an fT of about 24 MHz and pull the output pole in, and the reset cycle then needed a Miller capacitor of 15 um a side and a third second-stage unit for 60 degrees, with the PH2 crossing at 1.1 MHz (hand runs of the OTA bench's deck at fast_hot). All figures are from signoff sim runs on the schematic, 2026-12-26, unless called hand runs.

**Degenerated mirror loads meet code_noise (code noise, attempt 3, kept).** XM3 and XM4 keep their size and get about 250 kohm of res_high_po (w 0.35 um, l 250 um) in their sources, which gives gm R near 1.5 and cuts their 1/f noise at the input by about 6 in power. XM6A and XM6B get the same resistors at their shared source, so X stays at the diode's level and the offset at SUM moved by 5 uV (hand run of the model's noise deck at tt). The degenerated gain stage lost gm at the output pole, and without help the reset cycle had under 40 degrees at fast_hot. A MIM capacitor of 16 um a side on the gain stage's source gives the gm back from a few MHz. The compensation moved to 6.5 um a side and l 280 um. The mirror's nodes now sit about 0.13 V higher, and at slow_cold the chop switches at D1, D2, MG and X had so little overdrive that one chop state of seed 4 read 52.8 degrees. They went from W 0.84 to 1.68 um. The resistors' white noise is in the OTA's term (about 6% each of the OTA's noise at SUM between 10 and 500 kHz), and their own 1/f noise is nil in the kit's model. Model bench, nominal part (signoff sim runs, schematic, 2026-12-26; the figures before are from the same runs of the unchanged OTA):

| corner | noise_rms_c, C | OTA white, C | OTA 1/f, C | model charge error at 35 C, C (before) | trimmed_error, C (before) |
|---|---|---|---|---|---|
| tt | 0.092 | 0.025 | 0.071 | -0.69 (-0.52) | 1.04 (1.15) |
| slow_cold | 0.092 | 0.025 | 0.070 | +0.15 (-0.80) | 1.37 (1.12) |
| fast_hot | 0.093 | 0.027 | 0.072 | -0.45 (-0.37) | 1.04 (1.13) |

The OTA bench (signoff sim runs, schematic) reads 73.1, 74.6 and 69.7 degrees at tt, slow_cold and fast_hot, and 63.8, 65.4 and 61.9 degrees at the worst of 8 seeds. The current is unchanged. The PH2 configurations cross at 0.91 to 0.94 of their old frequency (3.18, 2.62 and 3.92 MHz) with 82 to 86 degrees (96 to 99 before), and the DC gain at VCM fell to 72.7, 74.1 and 70.1 dB (75.8, 73.7 and 78.0 before), down to 65.8 dB over the seeds at fast_hot. PH2 settling is the open cost. From the OTA bench's figures alone, a crossing 6 to 9% lower leaves a linear settling error 2 to 3 times as large at the end of PH2. The bypass capacitor also makes a slow tail that those figures do not show. In a hand run of the model's charge deck at slow_cold (35 C) SUM still moves by 400 to 500 uV in the last 100 ns of PH2, and the two branches end 160 uV apart instead of 66 uV, which we take to be the source of the shift in the model's charge error. A larger bypass capacitor made the tail worse (22 um a side: +1.6 C at tt) and a smaller one cost the margin. The preset bench still reads a one at all four seeds at tt. At the crossed corners the OTA bench reads 76.5, 68.2, 77.3 and 60.6 degrees at ss_hot, ff_cold_low_supply, ff_hot_high_rc and ss_cold_low_rc (73.5, 67.2, 73.6 and 65.9 before), so ss_cold_low_rc is left with almost no margin. The runs above used the model's earlier charge runs, which read one branch. In the CI run of 03ae9ca, with both branches read, the model read code noise of 0.092, 0.092 and 0.093 C and an error after trim of 1.00, 1.13 and 1.05 C at the nominal parts (1.02 to 1.26 C over the seeds). The charge bench read -1.15 to +0.52, -0.92 to +0.41 and -1.23 to +0.67 C over the seeds (in degrees of production's nominal line), the conversions met the function row, and mu_eff_agreement read -0.23, -0.15 and -0.17 C. The emitter settling at tt moved from 19.5 to 27.4 uV with the core unchanged, and the cause was not traced.

The model's weighting also gives the 1/f term of the old OTA with a chop more often than once a conversion: 0.054 C for a swap every 512 cycles, 0.021 C every 64 and 0.011 C every 16 (hand computation on the tt noise run, without the residue of each swap).

## Integrator

**The dVBE transfer was 3% short at fast_hot.** When a left-plate switch opened at the end of PH1D, its channel charge pulled both plates of the now floating capacitor down, the right plate went below VSS and lost charge through its junctions. The left-plate switches went from W = 4 um to 2 um (W/L is still 4), and MIM ballast was put on the right plates (1 Cu on the VBE branch, 2 Cu on the dVBE branch).

**The chopped mean missed charge_error at one seed (attempt 1).** With one right plate shared by both branches, the charge bench at tt (8 seeds, schematic) read -1.98 to +0.04 C against the core's DC ratio, with sample 2 outside the 1 C limit, and chop_residue, the spread of the mean, was 7.8 counts against 0.2. The offset is cancelled: the split between the chop states follows the offset at about -6.5 C per mV, while the mean does not (seeds at -14.7 and +4.6 mV read -0.53 and +0.04 C). Sample 2, run again by hand with its right-plate switches replaced by ideal switches (the transistors kept but tied to VCM, so the mismatch draws stay the same), read -0.84 C instead of -1.96 C, and without the comparator's kickback it read -1.94 C. So most of the spread is the threshold mismatch of the two minimum right-plate switches. Their channel charges cancel nominally (XSR2's turn-on draws from the joined plate what XSR1's turn-off left on it), but not with mismatch, and the difference is a constant charge every cycle that the chop cannot see. A fit over the 8 seeds gives -0.68 C + 9.5 C/V times XSR1's threshold error - 7.0 C/V times XSR2's, with 0.18 C left over, and the thresholds spread by 50 to 60 mV.

**Slow right-plate edges made it worse (attempt 2).** The last pull-downs of GR1 and GR2 were lengthened from L 0.15 um to 4 um, so that the switches' channel charge would leave toward VCM and SUM while they still conducted. The left plate opens only 1.4 ns (PH1) and 2.0 ns (PH2) after the right plate, so the edges could only grow to about 1 ns, and on that scale neither VCM nor SUM is a low impedance: VCM dips about 4 mV when XSR1 opens, and the OTA cannot hold SUM. Sample 2 read -2.36 C, and the 8 seeds at tt -2.33 to -0.33 C with 2 outside (chop_residue 8.70 counts). The change was taken out.

**A VCM decoupling capacitor changed nothing (attempt 3).** A 1 pF MIM (22 x 22 um) on VCM at the right plate left both switches' sensitivities at +0.140 and -0.143 C per 20 mV of threshold, and sample 2 read -2.46 C together with the slow edges. The follower's output impedance peak fell from 34 to 50 kohm to 32 kohm, so it stayed stable. Its 8 seeds were not run, and it was not kept.

**Swapping the right-plate switches with CHOP is the way forward, not yet adopted.** If CHOP also swaps the roles of the two right-plate switches (gate steering by transmission gates, the far sides by NMOS switches, 18 more devices), each switch's mismatch charge changes sign between the chop states. In a copy of the project, the 8 seeds at tt (schematic) read +0.12 to +0.97 C and chop_residue 3.51 counts, and with ideal steering -0.89 to -0.30 C. The transistor steering shifts the mean by about +1.3 C, which depends on the gate edges and so on corner, and it has not been run at slow_cold or fast_hot, on the extracted core, or in a conversion. It stays out of the netlist until it has.

## Comparator and phases

**The StrongARM sat at its metastable point in simulation.** With time steps of 1 to 5 ns, gear integration held the latch balanced and trapezoidal integration made it ring, so 8 of 23 decisions came out wrong at 1 ns. The comparator's tail was made weak (L = 4 um) and its clock edge slow, so a decision spans several steps, and the conversion bench steps at 0.25 ns through each decision. A first conversion bench with 0.25 ns steps everywhere did not finish in 30 minutes with five runs sharing the machine, so the short steps are now forced only in the first 60 ns of every PH1, by the corners of a PWL source that drives nothing but its own resistor. On a 24-cycle loop check at tt the two step plans gave the same count and mu_eff within 0.01%, in 58 s against 132 s.

**A 9 mV input was decided the wrong way.** The two StrongARM outputs had unequal loads from the latch gates, which gave a dynamic offset. Equal inverters now load both outputs and feed a NAND latch.

**The preset was lost at the end of the reset cycle.** RST fell before CMP, so the StrongARM's held decision overwrote the preset at slow_cold (13 ones, first step of -75 mV). RST now also holds the StrongARM in reset, and its release is stretched by a few ns with a long PMOS.

**The phase delays came out near zero.** A stack of long PMOS devices held on precharges and gives almost no delay. PH1D's delay is set by a 20 fF MIM capacitor on the slow node.

## Benches

**Comparisons in ngspice control blocks wrote files.** In a `let` line, `>` redirects the output, so `let x = a > b` wrote a file named b and gave the start-up figure 0 and the first decision 1.8. Comparisons in `let` lines now use gt, lt and eq. An `if` line compares with `<` and `>` as written (ngspice 45, a two-line check that wrote no file), so the OTA bench and the loop check keep them there.

**Vectors made after an op vanished at the next op.** The core bench keeps its results in the const plot.

**Trapezoidal integration glitched at the end of the start-up run.** The bias bench uses gear integration.

**The sampled ratio read 1.1 counts above the core's DC ratio.** The conversion bench first read VEA at the end of PH1D and VEB at the end of PH2D. With bottom-plate sampling the right plates open first, so a packet's charge is fixed at the end of PH1 and PH2, and by the end of PH1D the right-plate switch's channel charge has already moved VEA by about 2 mV. At tt and word 32 that read mu = 0.5080 against the core's DC 0.4993, while mu_eff was 0.4986. VEA and VEB are now read just before PH1 and PH2 fall. The same conversion (`make conversion`, tt, word 32, schematic) then read mu = 0.49934, code_error_counts = 0.085 and mu_eff = 0.49861.

**The settling error after a dVBE transfer was an artefact of the bench.** A first scratch bench for the left-plate switches read VEA 106 to 150 uV short of its settled value at slow_cold and word 0. It had no reset cycle, so OUT sat at the 1.62 V rail and SUM was not held, and the packets then disturbed the emitters. benches/settling.sp now resets Cint in cycle 0 and fails when OUT leaves 0.15 V to vdd - 0.3 V. It reads 9.4 uV at slow_cold (4.2 uV at tt, 2.2 uV at fast_hot), with no change to the circuit.

**The charge bench read each chop state one cycle early.** Its search for the end of PH2 started at cycle k itself and found the end of cycle k - 1. The search now starts 0.75 us into the cycle, and each chop state is counted over the cycles between two reads only.

**The charge bench's figure moved with its time steps.** The corners that force short steps through each decision also shift the delivered charge. On the nominal part at tt (runs by hand, 2026-12-25), the charge error read -0.27 C with corners every 0.25 ns, -0.51 C with corners every 1 ns, -0.447 C with plain 5 ns steps and -0.450 C with 0.25 ns steps throughout. The charge bench drives BS, so the comparator is only a load there, and it now runs on plain 5 ns steps. With plain steps, five and eight cycles a chop state read sample 2 at -1.97 and -1.94 C, in 58 s and 112 s, so the bench now runs five cycles a state (four are read).

**A conversion took most of an hour.** The 128-cycle conversion at word 63 and tt ran for about 60 minutes on a shared core. Most of the time went into the 0.25 ns corners through each decision, because ngspice restarts at a tenth of the gap after every corner: 17 cycles of the charge bench took 217 s with them and 84 s without. Corners every 1 ns give steps of 0.1 to 0.4 ns there. On a 24-cycle loop deck at tt, run by hand outside signoff and since removed, they read the same decisions and a mu_eff of 0.495957, against 0.495955 with 0.25 ns steps throughout and 0.496105 with the old corners, in 53 s against 179 s and 79 s.

**Six 128-cycle conversions set the CI wall time.** A conversion at tt and word 32 took 410437 Newton iterations over 121830 time points (18407 of them rejected) and 398 s on one core, against about 1300 s each in the CI run on a full machine. Counted over one cycle at tt, 71% of the iterations fall in three stretches whose steps the truncation error sets at about four iterations a point: 2 to 6 ns after the falling clock edge (PH2 and PH2D open), 10 to 30 ns (PH1, the decision, PH1D) and 2 to 20 ns after the rising edge (PH1 and PH1D open, PH2 and PH2D close). The corners from 30 to 60 ns and the 5 ns steps in the quiet parts of both phases took the rest. The bench now ends the corners at 45 ns, allows steps of up to 20 ns and stops 0.6 us after the last cycle instead of 1.8 us. At tt that took 351087 iterations over 93387 points and read the same code (65), with mu_eff 0.507325 against 0.507327 (32.1048 against 32.1063 C), in 349 s through signoff against 432 s. At slow_cold it read the same code (59), 3.3707 against 3.3777 C and function -0.3294 against -0.3297 counts, in 354 s. At fast_hot it read the same code (74) and function -0.1679 counts, but 77.5776 against 77.6092 C. Most of that shift comes from the longer steps (20 ns alone moved fast_hot by -0.019 C and 10 ns by -0.012 C), while the shorter window alone moved every corner by less than 0.003 C. All figures come from runs by hand and through signoff on one core each, on a shared machine whose load moves wall times by about 10%.

The steps at the edges were left alone, because mu_eff follows their plan. SUM floats through PH1, and its charge, which the residue keeps, moved by tens of electrons with the step plan through the comparator's kicks (48 uV on OUT - SUM in one cycle). ngspice holds trtol at 1 while XSPICE devices (the counter and its bridges) are in the circuit. With `set xtrtol=7` the tt conversion took 205516 iterations and 205 s, with the same code but mu_eff 0.153 C lower. With reltol = 1e-4 it took 680088 iterations and read 0.108 C lower, and with both 0.100 C lower, so the figure itself is converged only to about 0.1 C. Trtol switched between 7 and 1 by phase (stop and resume in the control block, 1 only around the edges that open switches) took 268872 iterations and read 0.018 C higher, but the 503 resumes made the run slower than before. BSIM4 bypass saved 40% of the device time but moved OUT by 0.2 to 0.8 mV a cycle (12 cycles at tt), and is not kept.

The bench now runs at reltol 1e-4 with trtol 7 (`set xtrtol=7`). At tt that read mu_eff within 0.007 C of reltol 1e-4 with trtol 1 (0.507169 against 0.507158) in 421 s against 727 s. trtol 7 alone at the default reltol took 205 s at tt, but read 0.05 C below the run at reltol 1e-4 there and 0.20 C below it at fast_hot (69.900 against 70.102 C, with the degenerated OTA), and with it the agreement bench at fast_hot read mu_eff_agreement at -0.367 C against its 0.3 C limit. So the conversion keeps the tighter tolerance, at about the time the bench took before (runs by hand and through signoff on one core each).

**Every operating point of the core bench took about 500 Newton iterations.** The kit is read in HSPICE mode, in which ngspice starts every op cold and also makes every dc sweep point a full op, and the bias (the beta multiplier with its start-up) does not converge from a cold start without dynamic gmin stepping. The 74 ops of one core bench run took 199 s at tt. Nodesets near the typical solution on the bias and core nets cut each op to about 20 iterations, and the trim word is now stepped with alter instead of a new parse. With the default tolerance, Newton stopped several microvolts short on VEB - VEA and moved the ratio of word 63 by 27 ppm (trim_step 0.206 against 0.199 C), because it converges slowly there. With reltol 1e-7 and vntol 1e-9 every figure agrees with the gmin-stepped run within 1e-4 C, in 70 s (tt, extracted core, runs by hand on one core). At that tolerance one op in the CI run of 9a988ba (word 16 of fast_hot seed 3, one of 1998) failed gmin and source stepping and was found by ngspice's transient fallback, which signoff notes. That run's deck, run again by hand without nodesets at the default tolerance (every op gmin-stepped), read the same trim_step (0.242226 C) and trim_down and trim_up within 0.001 and 0.002 C. With reltol 1e-6 the op converged without the fallback, but trim_down moved by 0.004 C, so the tight tolerance stays.

**Hand runs of a sample deck did not reproduce its figures.** A copied run folder, run by hand, drew other mismatch values, because signoff's .spiceinit sets ngbehavior=hsa. Hand runs now copy that file too. The model and agreement benches copy it from signoff's start-up folder (SPICE_USERINIT_DIR) beside every deck they run. Under signoff, ngspice already found it there, since the run folders hold none, so their seeds drew the same part as the deck benches' (sample 1 at tt, 0 C: VEA 0.677475 V with the file, 0.675845 V without).

**A failed measure kept its old value.** The conversion bench presets every measure to a sentinel and stops with an error when the sentinel survives, so no figure is printed from a stale value.

## Model and production trim

**The two-point word followed the quantisation of the reads.** The first procedure chose the word whose predicted S = VBE + alpha dVBE had the nominal part's slope between 25 and 60 C, as a PTAT error of VBE would change that slope. The shaped array's steps are nearly constant in S, though (word 32 to word 0 moves S by about 22.7 mV at 25 C and 22.3 mV at 60 C, trim/steps_tt.csv), so the slope moves by only about 0.003 mV per word near word 32, while one count of an 8192-cycle read moves S by about 0.3 mV. One count at 25 C took the nominal part from word 11 to word 56. The procedure now nulls the part's error of S averaged over both insertions, which moves by about 0.72 mV per word, and one count now moves the word by at most one (tests/test_trim.py).

**Narrow left-plate switches did not move the model's figure.** The first choice for the planted model fault was a left-plate switch drawn too narrow, so that the transfer would fall short in the cold. W = 0.42 um, with L = 0.5, 2 and 4 um, moved the charge error by only -0.04 to -0.35 C at slow_cold, nearly flat in temperature, which the two-point trim takes up (model bench, patched copies). The fault kept in tests/faults/ parks the dVBE branch at VSS instead of VEB, a copy of the VBE branch's parking line. Every zero then recharges 12 Cu from VSS in PH1D, and the model bench reads a trimmed error of 29.4 C at tt.

**A model bench run took more than three minutes.** It runs at 27 parts in CI, and the integrator's charge transients took most of its time. A first cut held each chop state for two cycles instead of three and left out the .noise runs at the mismatch samples, since code_noise is judged on the nominal parts. The first cycle of each state is not read, though, so each state then read a single packet, and with the fixed stream (1, 1, 0, 1, 0) both were dVBE packets. The VBE branch's charge error was not measured at all.

The charge runs now hold each state for three cycles again, with the stream 1, 0, 1, 0, 1, 0 after the preset, so each state reads one packet of each branch, and model/simulate.py refuses a stream that reads one branch only. At tt the nominal part's charge error reads -0.43, -0.45 and -0.48 C at 0, 35 and 70 C, against -0.50, -0.52 and -0.54 C from the dVBE packets alone. Sample 1 reads -1.43 and -1.60 C at 0 and 70 C instead of -2.21 and -2.38 C, so the dVBE packets alone overstated the charge error of a part with an offset.

The longer transients are paid for as follows:
- The operating points run in a deck of their own that stops after the integrator. The kit draws mismatch in the order the instances are read, and the OTA and the comparator come last, so the bias, the core and the integrator draw the same values as in the whole loop. At sample 1, VEA and VEB agree with the whole loop's within 1e-10 V (runs by hand). Without the OTA an op at 1.8 V converges in about 50 Newton iterations instead of 700 to 1000 in gmin stepping. Each charge run's first point must match the op at the same point within 1e-5 in ratio (0.006 C), so a run that drew another part fails.
- A mismatch sample runs its charge transients at 0 and 70 C only (1.62 and 1.98 V stay at 35 C) and its further words at 0 and 70 C. Refitting the parts of the earlier run this way left every trimmed error unchanged with words at two temperatures. The charge error at two temperatures moved sample 2's trimmed error from 1.016 to 1.068 C, because its curvature is lost.
- trtol 14 instead of 7 in the charge runs took about a fifth off each run and moved the mean charge error by 0.04 C at most in 13 runs at tt, but it moved sample 1's trimmed error by 0.05 C, so the default is kept.

Sample 1 at tt, its decks run again back to back on one core, shows the cost. These runs used trtol 14, and without it a sample part takes about 65 s.

| Sample 1 at tt | Before | After |
|---|---|---|
| Blocks: 7 ops and the charge runs (5 before, 4 after) | 46310 iterations, 62 s | 37941 iterations, 48 s |
| Further words (16 ops before, 11 after) | 10904 iterations, 18 s | 5116 iterations, 7 s |

The model bench's own time for a part moves by up to a factor of two with the load on the machine. In runs by hand on a shared machine (extracted core, other cells schematic) it read 88 s for the nominal part and 77 and 79 s for samples 1 and 2 before, and 75, 56 and 52 s after (trtol 14). The figures at tt are these, after with trtol 14:

| Figure (model bench, tt) | Before | After |
|---|---|---|
| trimmed_error_c, nominal, sample 1, sample 2 | 1.150, 1.131, 1.016 C | 1.098, 1.088, 1.016 C |
| single_point_error_c, nominal | 0.762 C | 0.586 C |
| noise_rms_c, nominal | 0.164 C | 0.164 C |
| Agreement bench at tt: ratio_error_pct, code_error_counts, mu_eff_error_c | -0.0008 %, 0, -0.005 C (CI run of f252466) | -0.0008 %, 0, -0.054 C (-0.081 C with the default trtol) |

Attempts not kept: KLU as the solver took a quarter off each run but failed ops at 1.62 and 1.98 V with a singular matrix at the PNPs' emitters. A dc sweep of the supply or of the word did not save time, since every point of a dc sweep is a full op in HSPICE mode.

The numerical error of these runs is set by reltol, not by trtol. The nominal part's charge error at 35 C and 1.98 V reads -0.47 C with reltol 1e-3, -0.26 C with 1e-4 and -0.30 C with 1e-5 (runs by hand, 16, 30 and 59 s), and -0.44 against -0.41 C at 1.8 V with 1e-3 and 1e-4. The supply terms of the model thus carry about 0.2 C of numerical error, which stays open.

**No planted fault was found that moves mu_eff against the model by about 0.3 C.** The model takes the integrator's charge from its own transistor runs, so any imbalance inside the integrator, core or OTA is in the model too and cancels in the agreement. Only the parts that a conversion has and the charge runs do not (the comparator deciding BS, the RST and CHOP line drivers, the counter) can open a gap. A comparator tail four times longer (L 16 um) moved the conversion's mu_eff by 0.01 C at tt (agreement bench's conversion, hand run), and an RST driver with a weak pull-down (L 1.5 um, and W 0.42 um with L 8 um) delayed RST's fall by 1 and 3 ns and lost 0.0% and 0.9% of the first packet (preset bench extended by two cycles, tt). Neither is near 0.3 C. The third review round withdrew the fault for this reason (R30 in doc/design_review.rst), so it is not planted, and mu_eff_agreement stays a row without a fault that shows its power to fail.
