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

## Front end

The front_end bench (benches/front_end.sp, made by scripts/gen_front_end.py) drives frisar_core with
the converter's own timing and no logic. Each of 33 levels (j/16 of full scale, j = −16 … 16) is
sampled through the bootstrap switches, the level's odd code nearest the input is applied bit by bit at
the converter's edges, and the top-plate differential is averaged over 25 to 30 ns after the edge of
cycle 14, just before the last decision starts. Code plus residue is the sampled input in LSB.
measure/front_end.py takes the bow against the end-point line, and passes a −1 dBFS sine through a
cubic spline of the curve for the harmonics. One corner takes about 4 minutes on one thread.

### Check against the transistors

The levels-mean run (`make levels-mean CORNER=tt`, levels bench with 12 conversions a level after one
discarded, schematic, dither on, about 29 minutes) gave the same mean codes as the first landing's run.
Its residuals about the best line were compared with the front_end curve of the same circuit at the 16
levels (schematic, run front_end at tt and ff_hot before any change).

| level | tt transistors | tt curve | tt curve with dither codes | ff_hot transistors | ff_hot curve | ff_hot curve with dither codes |
|---|---|---|---|---|---|---|
| 0 | +0.11 | +0.50 | +0.14 | +0.55 | +0.66 | +0.61 |
| 4 | −0.17 | −0.42 | −0.23 | −0.51 | −0.53 | −0.50 |
| 9 | +0.66 | +0.39 | +0.68 | +0.64 | +0.49 | +0.59 |
| 15 | −0.65 | −0.51 | −0.71 | −0.67 | −0.67 | −0.62 |
| largest difference, 16 levels | | 0.39 | 0.066 | | 0.15 | 0.063 |

- **The plain curve missed at tt by 0.39 LSB (level 0) and 0.26 LSB (level 9).** The cause is the
  dither term. The 12 dither codes of a level do not average to 7.5, and the quantiser rounds each
  dithered sample, so a mean code carries up to a few tenths of an LSB that the curve does not. The
  LFSR sequence is fixed, so scripts/front_end_vs_levels.py gives every kept conversion its own code
  (conversion index from codes.txt, tests/lfsr_model.py), quantises curve plus dither offset, and fits
  the quantiser's gain and offset once a corner. The curve then reproduces every level within
  0.066 LSB at tt and 0.063 LSB at ff_hot, one code in 12 conversions. The HD2 of −70 dBc in the
  transistors' residuals is this sampling term. The curve itself is odd, with HD2 under −100 dBc.
- The ff_hot comparison used the first landing's ff_hot residuals of the same 12-conversion run, with
  the tt run's conversion instants and dither codes, which are the same at every corner. No
  levels-mean run was made at ff_hot on the circuit as landed.
- A decision threshold that depends on the decision before, the preamplifier's state at the read and
  the dither plates' own charge were not needed to explain any level.

### Causes

The curve of the first landing at tt gave a bow of 0.74 LSB, HD3 −60.7 dBc and HD5 −73.2 dBc; at
ff_hot 0.93 LSB, −58.7 and −72.0 dBc (schematic, front_end). Scratch copies, not committed, split it:

| tt, schematic | bow (LSB) | HD3 (dBc) | HD5 (dBc) |
|---|---|---|---|
| as landed | 0.74 | −60.7 | −73.2 |
| comparator replaced by 22 fF a side, 2 µm discharge path | 0.61 | −64.1 | −114 |
| 22 fF, sampling switch 8 µm in place of 16 µm | 0.52 | −67.6 | −89.5 |
| 22 fF, gate discharge path 8 µm in place of 2 µm | 0.12 | −82.5 | −114 |
| comparator on the top plates, gate discharge path 8 µm | 0.27 | −71.3 | −73.8 |

- Most of the bow comes from the sampling switch's turn-off, not from the comparator. Halving the
  switch gained only 3.5 dB, so the channel charge alone is not it. A four times wider gate discharge
  path gained 18 dB. In a scratch run with the waveforms saved (tt, 22 fF in place of the comparator),
  the 2 µm path took the gate to vin + 0.7 V in 1.46 ns at a 0.15 V input and 0.98 ns at 1.65 V, and
  the input node behind its 50 Ω dipped by 15 to 49 mV in the same few ns, more at high inputs. The
  8 µm path takes 0.77 and 0.74 ns. The turn-off of the real cell, with its boost capacitor still on
  the gate and its bottom plate switch changing over, sets an input-dependent sampled error that a
  constant-Vgs gate drive does not show. Most likely the bottom-plate nfet turns on before the input
  nfet has let go, so the input sources a current while the main switch still conducts.
- The preamplifier's gate and Miller charge gives the rest, HD3 −71 dBc and the knee that makes HD5
  −74 dBc at tt, as the first landing's probe had found.

### Fix

Two changes close the row (front_end, schematic). The table under Results gives the figures at every
corner.

- **Sampling switch turn-off.** The gate discharge path (thick-oxide cascode and the nfet below it) is
  8 µm in place of 2 µm, and the sample inverter's pfet 4 µm in place of 1 µm, so the gate falls fast
  through vin + Vth at every input.
- **Comparator parked while sampling.** A new leaf cell, comparator_input, stands between the top plates
  and the comparator. While the array samples, its vcm switches hold both preamplifier gates at vcm
  and its transmission gates are open. The vcm switches open when sample falls, and the gates close a
  few gate delays after cmp_en rises at edge 5, one cycle after the sampling instant. At the last
  decisions the preamplifier is balanced again near the input common mode, so the charge it trades
  with the array no longer depends on the input. A NAND and a NOR of two delayed copies of cmp_en
  break before make both ways.

Attempts that failed on the way:

- **Transmission-gate noise at ss_cold.** With a plain pfet_01v8 8/0.15 in the gates, the comparator
  noise estimate with comparator_input in front (a scratch copy of comparator_noise, .noise estimate,
  schematic) rose at ss_cold and 1.0 V common mode from 0.179 to 0.268 mV rms. A pfet with its body at
  vdd is barely on at 1.0 V there. pfet_01v8_lvt 8/0.35 gives 0.191 mV rms.
- **Boost ratio at ff_hot.** The wide discharge path loads the boosted gate, and the bootstrap bench
  gave vgs_ratio 0.902 at ff_hot against 0.90. The boost capacitor is now 24 × 24 µm, which gives 0.929
  (ff_hot) and 0.932 (ff_hot_low), with ron_max 62.7 and 68.5 Ω.
- **Full-scale levels off by 0.9 LSB at ff_hot_low.** The first cut of comparator_input held the
  preamplifier gates at vcm until edge 5. The row passed (78.1 dBc) but the bow reached 0.82 LSB, all
  of it at the levels beyond ±448 LSB (front_end at ff, 1.71 V, 85 C, res and cap low). Between the
  sampling instant and edge 5 a plate held at 1.65 V or 0.15 V leaks through the open gates (the
  pfet_01v8_lvt has its gate only 60 mV above the plate at 1.71 V) into a preamplifier gate tied to vcm,
  about 0.1 µA, and the charge is lost. With 22 fF in place of the comparator the ends stayed within
  0.12 LSB of the line. The vcm switches now open at the sampling instant, so the leaked charge stays
  on the node that joins at edge 5, and the ends moved back within 0.14 LSB.
- **First level lost in the bench.** The first run started with sample high, so the boost capacitors
  had never been charged and level 0 read 50 LSB off. Sample now starts low for 260 ns.

### Results

front_end after the fix, schematic, one run a corner (signoff/front_end.toml at the locked corners, the
crossing corners of signoff/crossings.toml in a scratch copy). The row needs 74 dBc.

| corner | bow (LSB) | HD2 (dBc) | HD3 (dBc) | HD5 (dBc) | front_end.sfdr_dbc |
|---|---|---|---|---|---|
| tt | 0.076 | −110.7 | −84.0 | −115.0 | 84.0 |
| ss_cold | 0.064 | −111.9 | −89.4 | −98.6 | 89.4 |
| ff_hot | 0.136 | −107.8 | −82.7 | −94.2 | 82.7 |
| ss_cold_high | 0.084 | −111.5 | −83.0 | −109.1 | 83.0 |
| ff_hot_low | 0.114 | −108.3 | −85.2 | −96.0 | 85.2 |
| ss_passives_low | 0.085 | −109.5 | −85.8 | −94.3 | 85.8 |
| ff_passives_high | 0.105 | −106.5 | −85.6 | −96.9 | 85.6 |

As landed, the same bench gave 60.7 dBc at tt and 58.7 dBc at ff_hot.

The curve's scatter about an 11th-order fit is 0.005 LSB rms at tt (0.016 LSB at most), so the bench
resolves the sampled charge well within 0.02 LSB at ngspice's default tolerances.

### Checks after the fix

Block figures on the schematic. The comparator cell itself did not change, so comparator_noise and
comparator_decision give the figures they gave before. The noise with comparator_input in front comes
from a scratch copy of comparator_noise whose preamplifier sees the top-plate capacitance through the
closed gates (a .noise estimate, worst common mode of 0.8, 0.9 and 1.0 V).

| corner | bootstrap ron_max (Ω) | bootstrap vgs_ratio | comparator_input ron_max (Ω) | noise with the gates (mV rms) |
|---|---|---|---|---|
| tt | 57.6 | 0.952 | 962 | 0.245 |
| ss_cold | 56.3 | 0.960 | 2143 | 0.193 |
| ff_hot | 62.7 | 0.929 | 719 | 0.307 |
| ss_cold_high | 49.3 | 0.959 | 1176 | 0.176 |
| ff_hot_low | 68.5 | 0.932 | 883 | 0.325 |
| ss_passives_low | 57.2 | 0.949 | 2143 | 0.234 |
| ff_passives_high | 62.0 | 0.943 | 719 | 0.253 |

### Mean codes after the fix

`make levels-mean CORNER=tt` on the final circuit (schematic, dither on, 12 conversions a level after
one discarded, 29 minutes) gave residuals about the best line within ±0.145 LSB, against 0.658 LSB as
landed. A cubic fit of the residuals puts HD3 at −94 dBc and HD2 at −78.6 dBc for a −1 dBFS tone
(−62.3 and −70.3 dBc as landed). The HD2 is the dither sampling term described above. The worst code of
the 192 lies 0.67 LSB from the end-point line, within the levels row's 2 LSB. The front_end curve of the
same circuit reproduces the mean codes within 0.136 LSB, and within 0.054 LSB with each level's dither
codes.

The same run at ff_hot (a copy of signoff/front_end.toml, same bench and codes) gave residuals within
±0.392 LSB, the largest at level 0, with a cubic-fit HD3 of −86 dBc and HD2 of −71.6 dBc, and the worst
code 1.25 LSB from the end-point line. The plain front_end curve misses level 0 by 0.455 LSB, and with
each level's dither codes every level lies within 0.069 LSB, so these residuals are the dither sampling
term and not the front end.

### Whole converter after the fix

Whole-converter runs on the schematic with comparator_input in place (scratch copies of the
configurations that list it, same benches). The limit is 2 LSB in each.

| corner | levels, max_error_lsb | levels_cm at 0.8 V | levels_cm at 1.0 V |
|---|---|---|---|
| tt | 0.667 | 0.667 | 0.667 |
| ss_cold | 1.000 | 0.867 | 0.867 |
| ff_hot | 1.400 | 0.800 | 0.800 |

At the crossing corners levels_cm at 0.9 V gave 0.867 (ss_cold_high), 0.800 (ff_hot_low), 0.800
(ss_passives_low) and 0.133 LSB (ff_passives_high). The levels-mean runs above hold their 192 codes
within 0.67 LSB (tt) and 1.25 LSB (ff_hot) of the end-point line.

### Planted fault

tests/cases/slow_gate_discharge.patch draws the gate discharge path at 2 µm again. A patched copy gave
front_end.sfdr_dbc = 61.9 dBc at tt (bow 0.76 LSB, schematic), so front_end_sfdr catches it. The model
will take the same curve, so once it exists the fault moves its SFDR as well.
