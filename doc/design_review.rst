Design review
=============

One review round was held on the plan before any design work, by reading and
hand calculation against the kit's model cards. A second reading of the plan
and the specification added the cases S1 to S3, each checked with the
shortest simulation that could show it. Every case that held is listed
below with the fix taken and the run that covers it. "Pending" means the part
that covers the case is not built yet, or its row is not met, and the case
stands in the pending list (signoff/pending) until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Emitter settling at low trim words. At slow_cold and word 0, QA
       carries about 0.1 uA, and with 50 fF units on VEA the node is still
       several millivolts low at the end of PH1, so dVBE reads 15 to 24%
       high and the reading moves by tens of degrees.
     - blocks function and trimmed error
     - BS steers both phases, so the idle capacitor never touches VEA. Cu is
       about 15 fF and the unit current 0.4 uA at word 32.
     - Settling bench at every corner in CI (emitter_settling, still
       missed and listed), and conversions at words 0 and 63 at slow_cold
       and fast_hot outside CI (datasheet).
   * - R2
     - A 128-cycle code resolves about 5 C, so the function and agreement
       rows cannot see errors of a few tenths of a degree.
     - leaves the 2.0 C row on an unchecked model
     - The conversion bench prints the residue-corrected ratio mu_eff, which
       resolves about 0.01 C.
     - Agreement bench, row mu_eff_agreement (at most 0.3 C either way):
       the conversion's mu_eff less a model fitted at least 15 C away from
       the corner reads -0.227, -0.146 and -0.165 C at tt, slow_cold and
       fast_hot (CI). The planted 0.3 C fault was withdrawn in the third
       round (R30), so the row's power to fail is not shown by a fault.
   * - R3
     - The supply allowance was spent twice (6 %/V on the unit current and
       0.5 %/V on the ratio give 0.85 C/V at fast_hot).
     - blocks supply sensitivity
     - Allowances of 2.5 %/V and 0.25 %/V, the schematic bias inside the
       core bench, and a cascoded bias mirror.
     - Core bench prints both slopes at every corner.
   * - R4
     - PMOS input pairs cannot take 0.6 V at slow_cold, where |VTH| is
       about 1.1 V.
     - blocks function at slow_cold
     - VCM at 0.3 V for the OTA and the comparator.
     - OTA bench prints the input-range margin above VCM at every corner.
   * - R5
     - OTA stability was judged at a feedback factor of 0.43 only. The
       reset cycle has a factor of 1.
     - ota_stability passes falsely
     - The OTA bench reports the worst phase margin of four
       configurations, and the OTA has a nulling resistor.
     - OTA bench at every corner.
   * - R6
     - VCM had no driver, and the right plates move it by up to a
       millivolt at the end of PH1.
     - degrades margin
     - VCM buffer of at least 12 uS in the bias block.
     - Conversion bench prints VCM's error at the end of PH1 after a one
       and after a zero.
   * - R7
     - The comparator latch had no preset, so the first decision after
       reset is decided by offsets.
     - degrades code agreement
     - RST presets the latch, so the first decision is a one.
     - Preset bench, row preset_first_decision: a one at 4 seeds a corner,
       among them OTA offsets of both signs (CI).
   * - R8
     - A 128-cycle trim read carries up to 2.5 C of quantisation.
     - blocks trimmed error
     - Trim reads are 8192-cycle conversions.
     - Model bench: the procedure at 128 cycles reads 2.3 to 5.5 C, a
       recorded miss, against 1.0 to 1.3 C at 8192 cycles (CI).
   * - R9
     - The sampled trimmed-error row ran at the typical corner only.
     - corner clause unverified
     - Locked rows split into trimmed_error and trimmed_error_mismatch.
     - Model bench at every corner, nominal and 8 seeds (CI).
   * - R10
     - The dVBE capacitor's switched load on VEB shifts the ratio by 0.24%
       at slow_cold with 50 fF units.
     - blocks ratio agreement
     - Smaller units, the ratio read at the end of PH1D and PH2, and the
       switched load carried by the model's core.
     - Conversion bench reads the ratio that way. Agreement bench: the
       core's DC ratio against the model's within 0.002% at every corner
       (CI).
   * - R11
     - Minimum-size NMOS left-plate switches at VEB are below threshold at
       slow_cold.
     - blocks function if drawn at minimum size
     - NMOS switches of L 0.5 to 1 um and W/L of at least 4, sized at
       slow_cold.
     - A scratch sampling check through the switch at ss, 0 C and 1.62 V
       (typical R and C) settled within 1 uV. The settling bench
       (emitter_settling) now covers it at every corner.
   * - R12
     - The current table did not add up, and the logic and word 63 were
       left out.
     - degrades margin against the 10 uA aim
     - Corrected budget, the logic estimate stated apart.
     - Conversion bench at word 63 at tt prints its supply current
       (datasheet, outside CI).
   * - R13
     - With alpha = 10, VBE curvature leaves 0.38 C after trim.
     - degrades margin
     - alpha = 12.
     - Model bench: the linear map alone leaves 0.02 to 0.11 C over every
       corner and seed (curvature_error_c, CI).
   * - R14
     - The claim that no temperature-independent array meets both trim
       rows rests on a few percent.
     - wording
     - Three array designs kept as recorded attempts.
     - Core bench at every corner.
   * - R15
     - The crossings left out passives against transistors.
     - a corner unrun
     - Crossings added: ff with high R and C at 70 C, ss with low R and C
       at 0 C.
     - Crossing runs outside CI (doc/crossings.md); the two misses there
       are listed.
   * - R16
     - A 1 + 8 device layout at a 1:8 current ratio gives dVBE = 0.
     - blocks function if misread
     - QA and QB have equal emitter area.
     - Core bench prints dVBE against (kT/q) ln 8.
   * - S1
     - A slow part whose left-plate switches have little overdrive at 0 C
       settles the dVBE charge 2% short there but fully at the trim
       temperatures, an error of about 3 C that the count-based rows
       cannot see.
     - blocks trimmed error
     - The model takes the integrator's charge error from transistor
       simulations at several temperatures for each corner, and a row
       holds mu_eff to the model within a few tenths of a degree.
     - Model bench: charge runs at 0, 35 and 70 C for the nominal parts
       and at 0 and 70 C for the mismatch seeds. The
       nominal parts' charge error moves by at most 0.24 C over
       temperature, no sign of a short transfer. Agreement bench: mu_eff
       within 0.23 C of a model fitted away from the corner (CI).
   * - S2
     - A part trimmed at 1.8 V and read at 1.62 V keeps its word, A and B,
       and the integrator's supply dependence (gate coupling into SUM) can
       move the reading by about 2 C.
     - blocks trimmed error
     - The model trims at 1.8 V, freezes the word, A and B, and reads at
       1.62, 1.8 and 1.98 V, with the integrator's simulated supply
       dependence and a budget line.
     - Model bench: parts trimmed at 1.8 V and read at 1.62 and 1.98 V
       read 0.97 to 1.26 C after trim over every corner and seed, within
       0.15 C of the same parts read at 1.8 V (CI).
   * - S3
     - The trim budget took both insertion temperatures as exact. Errors of
       0.5 C in opposite directions extrapolate to 1.2 C at 0 C.
     - blocks trimmed error
     - Insertion accuracy of 0.4 C per insertion stated in the production
       procedure, with a budget line.
     - Model bench: 0.4 C at each insertion, opposite signs both ways
       round, takes the error after trim from 0.10 to 0.37 C to 1.00 to
       1.26 C over every corner and seed (CI).

Second round
------------

The second round read the netlists of the first circuit that converted at
all three corners and checked each doubt with a short simulation, this time
with the kit's mismatch. R17 to R22 are its five findings (R21 and R22 are
the two halves of the gm/ID tool finding), R23 and C1 to C5 the cases it
added while the fixes were planned. Figures named "CI" come from the CI run
that the README names; the others name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The OTA's offset was not cancelled. Eight seeds at tt gave about
       7 mV rms, and 2 mV at the OTA input moved the delivered ratio by
       about 7.4 C, so one sigma of offset was about 26 C untrimmed.
     - blocks the trim
     - The OTA is chopped. CHOP comes from the counter at N/2 through the
       same driver as RST, and swaps the input pair, the mirror's diode
       side and the second stage's gate with its RZ-CC network.
     - Charge bench, 8 seeds at every corner. At tt the split between the
       two chop states follows the offset at about -6.5 C per mV, and the
       mean of the two states does not follow it (charge_error and
       chop_residue, see C1).
   * - R18
     - VEA had not settled after a dVBE transfer at slow_cold and word 0
       (-106 uV against 10 uV).
     - degrades margin
     - The 106 uV came from a scratch bench with no reset cycle. On the
       extracted core the error is real (47 uV at slow_cold): VEA's tail
       after a packet, with QA at 105 nA, and kicks on the unit gate.
       More unit current with a decoupled unit gate meets the row but
       costs trim_up its margin over mismatch, so it is not mended yet
       (doc/failures.md).
     - Switch-settling bench (emitter_settling) at every corner in CI,
       with a reset cycle and OUT held in range.
   * - R19
     - code_error_counts compares the code with the ratio sampled in the
       same run, so settling and offset errors cancel out of it.
     - leaves R17 and R18 unseen
     - The row stays. The charge bench compares the delivered ratio with
       the core's DC ratio, and the conversion's mu_eff reads the residue
       as V(OUT) - V(SUM).
     - Charge bench. Conversion bench.
   * - R20
     - At word 63 the macro drew 19.18 uA at tt, 20.4 uA with the
       counter's estimate.
     - degrades margin
     - The array's span was narrowed (trim array attempts 2 and 3), which
       brings the core to 9.83 uA at word 63 at tt (core bench, schematic,
       attempt 3).
     - Project row macro_current_word63: the whole analog loop at word 63
       at tt in the charge bench, with the counter's 2.54 uA from the
       flow's power report: 16.68 uA (CI). A 128-cycle conversion at word
       63 read 15.76 uA with the array of attempt 2 (2026-12-25, outside
       CI), but takes too long for CI. Switch-settling bench at word 0.
   * - R21
     - The gm/ID tool took fT from the intrinsic cgg, without overlap.
     - wrong design curve
     - fT counts the overlap capacitances.
     - Tool tests test_ft_counts_meyer_overlap, test_bsim4_ft_matches_ac
       and test_kit_gate_capacitance_matches_ac.
   * - R22
     - The tool's tests caught neither gm taken as a numerical derivative
       of ID nor a factor-2 slip in gm*ro.
     - a slip can pass
     - A card with source resistance, where the op-point gm and the
       terminal slope differ, and gm*ro against 2/(lambda Vov).
     - Tool tests test_gm_is_the_device_gm and
       test_gain_matches_square_law.
   * - R23
     - The reading shift per ln I falls a third toward word 63, so an
       array whose unit ratios are fixed with temperature leaves no margin
       on trim_up and trim_step together.
     - blocks trim_step with coverage
     - Attempt 2 of the array shapes its steps with temperature (narrow,
       short switched units against fixed units of L 8 um). Attempt 3 gives
       the cascodes headroom when IREF is low and builds each LSB of two
       switched devices (doc/failures.md).
     - Core bench at every corner, nominal and 8 seeds (trim_step,
       trim_down and trim_up with their mismatch rows).
   * - C1
     - A chop with unequal offset weights on the two branches leaves
       (Vos/S)^2 (144 mu - 168) in the mean, about -1.75 C at one sigma.
     - blocks trimmed_error_mismatch
     - One right plate shared by both branches, the idle branch's left
       plates parked (VBE branch at VSS, dVBE branch at VEB), so every
       packet sees all 13 units and the ratio is linear in Vos.
     - Charge bench, 8 seeds at every corner. At tt the error of the
       chopped mean does not follow the offset (seeds of -14.7 and
       +4.6 mV read -0.53 and +0.04 C).
   * - C2
     - Swapping only the input pair and the mirror leaves the second
       stage on the node that becomes the diode, and the loop latches.
     - blocks function
     - A third switch pair moves the second-stage gate and the RZ-CC
       network, so the two states are mirror images.
     - OTA bench, worst phase margin over both chop states, nominal and
       8 seeds at every corner. Conversion rows.
   * - C3
     - The shaped unit's threshold differed from the fixed unit's by 11.5
       to 16.6 mV across corners (array of attempt 2), which moves the end
       words' shifts by 0.15 to 0.25 C. Attempt 4 changed both sizes and
       the difference was not measured again.
     - degrades trimmed_error margin
     - The switched units keep a fixed size that the gm/ID tool does not
       change. The core bench prints the end words' shifts (trim_down and
       trim_up) at every corner and seed.
     - Core bench. The model bench trims ss and ff parts with production's
       table of a typical part (trim/steps_tt.csv) and reads 1.02 to 1.26 C
       after trim over the seeds (CI).
   * - C4
     - A charge bench with a 1:1 forced BS cannot see C1, walks OUT out
       of range, and misses the 2 Vos step of SUM at the chop.
     - the bench cannot see C1
     - BS follows a first-order bitstream at the corner's own ratio, typed
       out by benches/charge_stream.py, and the residue is read as
       V(OUT) - V(SUM). The bench fails if OUT swings over 0.6 V.
     - Charge bench. Unit test of the residue across the chop.
   * - C5
     - Word 63 with the counter was over 20 uA at tt.
     - degrades margin
     - As R20.
     - As R20.

Third round
-----------

The third round was held on the drawn core with the model and the
production trim in place (commit 7ae9836). It read the .noise spectrum of
the model's tt run at SUM device by device, checked model/noise.py's
weighting against a Monte Carlo of a sampled 1/f and white process (within
3%), checked the trim's curvature against a Gummel-Poon calculation of the
kit's PNP (0.05 to 0.09 C against the model's 0.06 C), and worked the
planned changes (a chop every M cycles, right-plate switches swapped by the
chop, a new trim form, the reads' noise) by hand on the netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - One chop at N/2 leaves the OTA's 1/f noise. Its corner is near
       1 MHz (117 nV/rtHz at 1 MHz, 436 nV/rtHz at 10 kHz, mostly the
       NMOS mirror loads), so code_noise reads about 0.164 C at every
       corner against 0.1 C.
     - blocks code_noise
     - CHOP every M cycles, M a power of two. With the same spectrum the
       OTA's term falls to 0.032 to 0.039 C for M from 1 to 64, and the
       total to about 0.063 C. Any pattern with equal packet counts in
       the two states cancels the offset, because every packet sees the
       same right plate. Not built. The row was met instead by 250 kohm of
       poly in the sources of the mirror loads and the gain stage, which
       cuts their 1/f noise at the input about six times in power (code
       noise attempt 3 in doc/failures.md).
     - Model bench, code_noise with its terms at every corner: 0.092,
       0.092 and 0.093 C at tt, slow_cold and fast_hot, OTA 1/f 0.070 to
       0.072 C (CI).
   * - R25
     - The two right-plate switches leave a constant charge every cycle
       that the chop cannot see, about 0.65 C rms, with 3, 4 and 2 of 8
       parts beyond 1 C at tt, slow_cold and fast_hot.
     - costs 2 C of the array's range
     - CHOP swaps the two switches' roles, which leaves 1.25 C/V times the
       sum of their threshold errors, about 0.1 C rms. The far sides'
       steering changes only after GR2 has fallen. Not built yet.
     - Charge bench over 8 seeds at every corner (charge_error and
       chop_residue, pending).
   * - R26
     - The model reads the two trim codes without noise. At 0.164 C rms,
       3 sigma on each read extrapolates 2.43 times to 0 C, about 1.2 C.
     - trimmed_error passes falsely
     - Each insertion's read carries 3 sigma of the part's code noise at
       opposite signs, both ways round, beside the 0.4 C insertion error,
       with .noise at every part. Not built yet.
     - Model bench at every corner and seed (open).
   * - R27
     - Production's table gives the gain of a nominal part for the chosen
       word. The array's shift is nearly constant in S while the error it
       cancels is PTAT, so a part trimmed to word 63 keeps a slope 3.6%
       below the table's and reads -1.62 C at 0 C with perfect reads.
     - blocks trimmed_error beyond about word 52 or below 12
     - The gain of the part as trimmed, from the table and the part's
       PTAT error estimated from the mean of both reads, and the offset
       from the mean of both reads. Not built yet.
     - Model bench with parts at words 0, 8, 56 and 63 at ss and ff, and
       a procedure test with a synthetic part (open).
   * - R28
     - The counter takes LENGTH combinationally. A change from 128 to 8192
       at cycle 100 leaves 64 packets in one chop state and 8128 in the
       other, and 8192 to 128 at cycle 3000 wraps the count and ends after
       16512 cycles.
     - wrong code with no flag
     - LENGTH and M registered in the reset cycle. Not built yet.
     - RTL bench case that changes both during a conversion (open).
   * - R29
     - The emitters' 0.052 C is almost all flicker of dVBE from the PNPs
       and a unit source, which the OTA's chop cannot touch. Counted down
       to one cycle a year instead of from 1 Hz it rises to 0.124 C a
       read, so a trim read carries about 0.13 C rms even with the OTA
       chopped.
     - trimmed_error passes falsely
     - The trim model counts flicker down to one cycle a year by
       extrapolating the 1/f slope below 1 Hz, while code_noise keeps the
       spectrum from 1 Hz. Only dynamic element matching of the PNPs
       removes the PNPs' own flicker. Not built yet.
     - Model bench's read noise with both bands and its terms (open).
   * - R30
     - The planted 0.3 C fault on mu_eff_agreement cannot be built. The
       model takes the integrator's charge from the same transistors, and
       a first-order loop's mean does not depend on the comparator. Slips
       in the comparator and the RST driver moved mu_eff by 0.01 C and
       lost 0.9% of one packet (doc/failures.md).
     - a requirement that cannot be met
     - The fault is withdrawn. mu_eff_agreement stays a row.
     - None.
   * - R31
     - CI took 2738 s against 30 minutes. Six 128-cycle conversions of
       about 1300 s each started 12 minutes in, behind 27 model runs of
       about 215 s. The tt conversion took 121830 time points for 130
       cycles (18407 rejected) and spent 762 of its 1026 s in device
       evaluation.
     - CI over its aim, and the main job takes 17 minutes
     - The conversion bench forces short steps through the first 45 ns of
       each PH1 instead of 60 ns, allows steps of up to 20 ns, and runs at
       reltol 1e-4 with trtol 7, which the kit's XSPICE counter otherwise
       holds at 1. The model bench's operating points run without the OTA
       and the comparator, and its mismatch samples run charge transients
       at 0 and 70 C only. The agreement bench builds only its corner's
       supply runs.
     - CI on a clean clone of 03ae9ca took 1117 s, and the tt conversion's
       transient 423 s of it.
   * - R32
     - `make conversion` at tt prints 32.4 C for a die at 27 C, because the
       conversion bench converts with the first circuit's A and B.
     - the product's first figure wrong for a new user
     - One nominal line, typed out by benches/nominal_line.py from
       production's table at word 32 for the conversion and charge
       benches.
     - The tt conversion reads 26.8 C for the die at 27 C (CI).

Later findings
--------------

Faults found in the running design after the third round.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - After a 20 us outage at 0 V, VBN kept 0.33 to 0.40 V and held the
       start-up released. The bias stayed off over 60 us.
     - blocks function
     - Start node kicked from VDD by a MIM capacitor.
     - Bias bench's outage run.
   * - R34
     - At ff and 0 C trim_up reads 4.78 C (4.45 C at a seed). The short
       fixed device gives ff 12% less ratio than ss.
     - blocks trim range
     - Long fixed devices, three attempts, none kept.
     - Cold range rows (open).
