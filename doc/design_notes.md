# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
schematic unless an entry says otherwise, and each names the bench that gave it.

## Comparator

- **Decisions that depended on the held state.** At tt 11 of 20 decisions of ±0.5 LSB were wrong, at
  ss_cold 2 (comparator_decision). The StrongARM outputs drove a NAND set-reset latch directly, whose
  input load changes with the state it holds. Inverters now sit between the StrongARM and a NOR latch,
  and every decision is right at all three corners.
- **Wrong decisions at ff_hot from the time step.** With a 0.2 ns maximum step, ff_hot still gave 11 of
  20 wrong decisions, and a 0.01 ns step gave none. The latch resolves in about 0.2 ns there, so the
  decision bench runs with a 0.02 ns maximum step.
- **Preamplifier noise too high.** The first cut gave 0.46 mV rms (comparator_noise, tt): about
  16.5 nV/√Hz over a 510 MHz pole. Two crossed MIM capacitors of about 38 fF a side brought the pole to
  60 to 100 MHz, and the gain was raised to about 8, which gave 0.14 to 0.24 mV rms.
- **Wrong decisions after a full-scale one at a crossing corner.** At ff, 1.89 V, 85 C with res and cap
  high (crossings configuration, comparator_decision) every half-LSB decision that followed a
  full-scale one of the other sign was wrong, at every common mode. The two crossed capacitors put the
  preamplifier pole at 54 MHz there, and the 1.08 V overload was still 22 mV off when the next
  evaluation began, about 11 ns after the input ramp. The locked ss_cold corner passed only because the
  output kept settling into the latch's window. One 2 × 2 µm capacitor now stands between the outputs,
  which moves the pole to 89 MHz or more and leaves at most 1.9 mV. The noise estimate rose to at most
  0.32 mV rms (ff_hot_low), still under the 0.35 mV target.
- **Tail headroom at 0.8 V common mode.** With a plain nfet pair the tail node sat at 86 mV against a
  vdsat of 77 mV at ss_cold, and the tail current fell 10% between 1.0 and 0.8 V. The pair is now
  nfet_01v8_lvt, which leaves the tail node at 178 mV and moves the current by 3.5% over 0.8 to 1.0 V.
- **Figures read from `meas` lines.** Each `meas` prints "name = value", which signoff reads as a figure.
  The decision bench takes crossings and averages with `integ` of logical vectors instead.
- **An error in the control block still printed a figure.** A vector named like the vdd parameter gave
  an error, and the bench still printed `errors = 0`. It now reads `v(supply)[0]`, and a swapped-input
  copy of the bench gave errors = 20, so the figure has teeth.

## Dither DAC

- **Settling 1.10 mV at tt with 7.4 pF on vcm** (dither). The plates draw their charge from the vcm
  decoupling, which drooped about 1.3 mV and recovers with 25 kΩ times its capacitance, and every tap
  below vcm follows. The trees themselves had settled. The decoupling is now 14.6 pF, and the worst
  error is 0.71 mV at ss_cold.
- **Ladder current 14.6 µA.** The first length came from a one-resistor estimate. The segments are now
  12.4 µm long, which gives 14.96 µA at tt.
- **Singular operating point in the bench.** The bench's top plates had only capacitors to ground. A
  1 GΩ path on each top plate gives them a DC level.

## Comparator offset

The comparator_offset bench finds the decision threshold by bisection, one mismatch sample a run. The
inputs come through 50 Ω onto 4.7 pF a side at 0.9 V, and clk_cmp has 1 ns edges at 16 MHz. Each
transient holds four evaluations: a −40 mV input sets the held output low, a test input follows, then
+40 mV sets it high and a second test input follows. Two searches of 12 steps over ±20 mV run side by
side, one from each held state, and the bench prints their mean as offset_mv and their difference as
hysteresis_mv. A decision that is not within a tenth of vdd of a rail 20 ns and 29 ns into its
evaluation, a priming decision that comes out wrong, a transient that stops early, or a search that
ends at the edge of its range prints an error and no figure.

| run | corner | samples | mean | sigma | mean − 3σ | mean + 3σ | source |
|---|---|---|---|---|---|---|---|
| comparator_offset, seeds 1 to 30 | tt | 30 | −0.94 mV | 3.48 mV | −11.37 mV | +9.50 mV | schematic |
| comparator_offset, nominal | tt, ss_cold, ff_hot | 0 | 0.005, 0, 0.005 mV | | | | schematic |

The single samples lie between −9.64 and +8.81 mV, and the two searches end within one 0.01 mV step
of each other in every sample and at every corner, so the held state leaves no measurable memory.
The row holds mean ± 3σ within ±15 mV (5 LSB). A sample costs about 18.5 CPU seconds (12 transients
of 250 ns), so the 30 samples take about 9.3 CPU minutes.

- **Runs stopped at clock corners.** With a 0.02 ns maximum step, 5 of 30 samples at tt stopped with
  a timestep too small at 93.75, 187.5 or 218.75 ns, each the corner of a clock edge. A time point
  landed a rounding error short of the corner. The maximum step is now 0.01987 ns, off the clock's
  0.25 ns grid, and all 30 samples and the three nominal corners ran.
- **The threshold moves with the time step.** Hand runs of the deck of sample 3 at tt gave −9.63 mV
  with a 0.01 ns maximum step (gear), −9.64 mV with 0.021 ns and −9.75 mV with 0.05 ns (trapezoidal),
  and −11.88 mV with a false hysteresis of 5.3 mV with 0.1 ns (gear). The latch resolves an imbalance
  of a few microvolts, so the step stays near 0.02 ns.
- **A search that ran to the edge.** The first cut moved the wrong bound after each decision and
  ended at −20 mV at tt with no mismatch. The edge check printed an error in place of a figure.
- **Another draw by hand.** A run.sp started without signoff's start-up file (ngbehavior=hsa) drew
  another sample for the same seed. To repeat a sample by hand, point SPICE_USERINIT_DIR at the
  run's build/signoff/NAME/spice folder.

## Planted dither fault

The patch tests/cases/dither_ditn_same_code.patch gives the ditn tree the same gates as the ditp
tree, the slip of copying one tree to make the other. Both plates then go to tap k, so the dither
becomes a common-mode step with no differential part. The dither_settling row reads each plate
against its own tap and catches it at every corner. The figures come from a scratch configuration
that held the dither bench, the dither_settling row and the fault entry (signoff run, schematic).

| corner | settle_err_mv, clean | settle_err_mv, patched |
|---|---|---|
| tt | 0.650 | 703.1 |
| ss_cold | 0.707 | 703.1 |
| ff_hot | 0.601 | 703.1 |

## Logic and co-simulation

- **ngspice hung on the d_cosim instance.** The Icarus shim keeps one 32-bit word a port and loops on a
  wider one, and the output vector has 36 bits. The bench wrapper splits it into 11 and 25 bits, in the
  same order.
- **Logic outputs 1 ns late.** d_cosim has an output delay of its own that defaults to 1 ns. The model
  line sets `delay=10p`.
- **Synthesis lost the top.** With a cosim wrapper in rtl/, read_slang flattened everything into the
  uninstantiated wrapper. frisar_logic now carries the two vectors itself, and the wrapper lives with the
  benches.
- **False code errors in the logic bench.** The bench checked dout at edge 15 against the conversion
  that was starting, not the one ending. The bench was wrong and is fixed; the RTL was right.
- **Time reversal messages from the shim.** After a rejected time point ngspice backs up by a few ps,
  and the Icarus shim prints "time reversal ... in Icarus Shim VPI" (723 times in the levels run at tt).
  The events are kept. The converter benches accept this one message and fail on any other error.

## Whole converter

- **The levels run took 15 s of CPU a microsecond.** Every clock edge excited the 1 nH package
  inductance against the 10 pF on-chip decoupling, a resonance near 1.6 GHz with a Q of 10, and ngspice
  followed the ringing with 10 ps steps. A 10 Ω, 20 pF snubber on vdd and on vref takes the Q below 1.
  A one-conversion run went from 30 s to 9 s, and the bench from about 16 to 6.9 to 8.6 CPU minutes a corner (two clean-clone runs).
- **Input steps during a kept conversion.** The levels changed 364 ns after a sampling instant, in
  the middle of the bit cycling of the last kept conversion of the level before. The steps now fall
  30 ns after sample rises, so every conversion holds its plates on a steady input.
- **Still over 6 CPU minutes.** About 100 time points fall at each clock edge, where the clock buffer
  and the logic's bridges switch, so the 66 µs run needs about 160,000 points. Device bypass and
  reltol = 2e-3 take a fifth off. The codes of the first conversions were the same with reltol = 1e-3.
- **Last level short of conversions.** The run stopped 200 ns after the last level, before the last
  code was out. It now runs one conversion longer.
