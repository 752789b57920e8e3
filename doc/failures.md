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

**trim_step misses 0.25 C (attempt 1 of the array).** The complementary array gives 0.318 C at fast_hot and 0.2500 C at tt, against the 0.25 C limit. The extra upward range needed for trim_up at slow_cold widens the steps. This is the first of the three planned array designs and stays in the pending list.

## Benches

**Comparisons in ngspice control blocks wrote files.** In a `let` or `if` line, `>` redirects the output, so `let x = a > b` wrote a file named b and gave the start-up figure 0 and the first decision 1.8. Comparisons now use gt, lt and eq.

**Vectors made after an op vanished at the next op.** The core bench keeps its results in the const plot.

**Trapezoidal integration glitched at the end of the start-up run.** The bias bench uses gear integration.

**A failed measure kept its old value.** The conversion bench presets every measure to a sentinel and stops with an error when the sentinel survives, so no figure is printed from a stale value.
