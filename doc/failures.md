# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic simulations unless an entry says otherwise.

## gm/ID tool

**The kit's pfet_01v8 failed the monotonic gm/ID check.** The PMOS gm/ID curve rises again near threshold, by up to 2% for L of 0.5 um and more and up to 11% at L = 0.15 um, so a strict check rejected the kit itself. A rise under 20% is now accepted, and a target whose gm/ID is reached at more than one gate voltage fails with the band named (for example 17.36 to 17.43 1/V at L = 1 um).

**The first table build failed on short PMOS.** Every length had to reach a gm/ID of 20, but pfet_01v8 at L = 0.15 um peaks at 14 to 18 1/V at tt 70 C and at ff with |VDS| = 0.9 V. The coverage rule now asks for a peak of at least 12 1/V and a low end of at most 5 1/V.

**Level-1 devices rejected nf.** The square-law test card is a level-1 MOS, which does not take nf. The sweep deck now writes nf only for kit devices.

## Bias

**The bias current moved after sizing.** The PMOS mirror targets sat near the pfet gm/ID kink, where ID/W changes fast, so the tool turned W = 10 um into 23.87 um. IREF rose to 0.44 uA and VCM to 0.34 V. The source resistor (L = 585 um) and the VCM tap (L = 200 um) were tuned again.

**The VCM follower rang.** Uncompensated, its output impedance peaked at 470 kohm at 12 MHz. A 3.2 pF compensation capacitor slewed and left 2 to 4 mV at the end of a phase. A 15 x 15 um MIM capacitor with a 100 kohm series resistor settles the plate charge within 0.11 mV in 480 ns for loads of 0.1 to 0.4 pF.

## Core

**trim_up missed at slow_cold (4.57 C, then 4.99 C).** A and B of the complementary array were first chosen from ideal ln I steps, but the reading shift per unit of ln I is about 17% smaller going up, because dVBE grows at high current in QB. Moving to A = 87 and B = 37 gives 5.13 C at slow_cold.

**The unit mirror ratio depended on current.** The unit diode was first sized from its own gm/ID target and came out much narrower than the unit sources, so the PMOS narrow-width effect made the unit current 15% low and distorted the trim range. The diode is now an exact copy of a unit source, and the scale is set by a 5:4 NMOS turnaround.

**trim_step misses 0.25 C (attempt 1 of the array).** The complementary array gives 0.318 C at fast_hot and 0.2500 C at tt, against the 0.25 C limit. Its steps are not geometric: they are largest at the ends of the range (words 0 to 1, then 62 to 63) and smallest near word 32, and the wide range that trim_down and trim_up need at slow_cold lifts both ends. At fast_hot 39 of the 63 steps are over the limit (doc/img/trim_step.png, from doc/plot_trim.py). This is the first of the three planned array designs and stays in the pending list.

## OTA

**The input-range figure read 0.07 V at slow_cold.** It came from a follower-gain method that took common-mode gain for a loss of gain. Measured as loop gain at 10 Hz the margin above VCM is 0.16 V, and the OTA was not changed for it.

**Phase margin dropped to 63.5 degrees at fast_hot.** The Miller capacitor had been cut from 140 to 120 fF for bandwidth at slow_cold. The nulling resistor was lengthened (about 143 kohm), which gives 76 degrees at fast_hot in the worst configuration.

## Integrator

**The dVBE transfer was 3% short at fast_hot.** When a left-plate switch opened at the end of PH1D, its channel charge pulled both plates of the now floating capacitor down, the right plate went below VSS and lost charge through its junctions. The left-plate switches went from W = 4 um to 2 um (W/L is still 4), and MIM ballast was put on the right plates (1 Cu on the VBE branch, 2 Cu on the dVBE branch).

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

**A failed measure kept its old value.** The conversion bench presets every measure to a sentinel and stops with an error when the sentinel survives, so no figure is printed from a stale value.
