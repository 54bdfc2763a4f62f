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
- **Bottom plates behind vcm on the drawn array.** With the extracted CDAC, bottom_plate_return rose
  from 0.033 to 0.047 LSB at ss_cold (power bench), against 0.05. Both sides were high by the same
  amount, up to 0.25 mV on bit 5, and the error fell over the conversions. vcm starts the run near
  0.97 V and settles to 0.75 V with a time constant of about a microsecond, so it still moves at
  the first measured sampling instants, and the plates follow it through their vcm switches with the
  extra load of the drawn plate wiring. The vcm switches of bits 8 to 5 are twice as wide now, which
  gives 0.011 LSB at ss_cold.

## CDAC layout

The array is drawn by layout/cdac.tcl, which Magic runs in batch (`make layout`, into
build/layout/cdac.gds). It places one cap_mim_m3_1 cell from Magic's generator (2 × 2 µm, one subcell
that every instance shares) for each of the 1,024 units of cells/cdac.spice, in 32 rows and 32
columns, with a ring of 132 dummy units whose plates both go to vss. doc/cdac_layout.png is rendered
from the GDS by scripts/render_cdac.py (`make render`).

- **Unit and pitch.** The generator's bottom plate is 3.86 × 2.4 µm, with capm to one side and a
  via3 pad to the bottom plate on the other. Unrelated m3 must stay 1.34 µm from capm (capm.11), so
  columns alternate in orientation: pads face pads across 0.4 µm and top sides face top sides across
  1.2 µm. The outer columns turn their pads to the dummies. Rows are 3.6 µm apart. The real units take
  149 × 114 µm, and the whole cell with its ring, combs and buses 161 × 139 µm (22,377 µm²).
- **Placement.** Each position and its point image about the array's centre hold the same bit and
  side, so every bit's centroid is the centre. Rows 4k and 4k + 3 belong to top_p and rows 4k + 1 and
  4k + 2 to top_n. Column pairs at the same distance from the centre carry bits 8, 7, 8, 6, 8, 7, 8
  going outwards, and the centre four columns hold bit 5 and the small bits, smallest nearest the
  centre. The two centre rows belong to top_p, so bpd is at the centre and bnd diagonally next to it,
  one row lower. Bit 0 and the dither unit of each side share the centre as their joint centroid.
- **Top plates.** An m4 strip runs between the two rows of each side and takes a short m4 stub from
  every unit's top contact. The top_p strips join on the left and the top_n strips on the right, as
  two interleaved combs. Between rows of different sides an m4 line at vss runs instead.
- **Bottom plates.** Each unit drops through via2 to an m2 tap under its own plate and then through
  via1 to an m1 trunk. The two columns whose pads face share 18 trunk tracks. Trunks run down out of
  the array, away from the combs, to one m2 bus a net, where the ports are labelled. An m2 sheet at vss
  lies under every strip, so a trunk never sees a top plate, and under the units the bottom plates
  themselves shield it.
- **vss.** Shields, dummies and the vss lines join on m2 bars at both sides, and one substrate tap
  ties the substrate to them, because an untied substrate would be a floating node in the extracted
  netlist.

### Lines next to the top plates

Every line that lies next to a top plate is listed below with its effect on the signed budget of the
mid-scale width, ε8 − (ε7 + … + ε0) within ±0.05 LSB (about 0.45 fF a side) and each small bit within
0.03 LSB. Capacitances come from the extracted netlist of `signoff extract signoff/cdac.toml cdac`.

| line | where it meets a top plate | capacitance | effect on bit weights |
|---|---|---|---|
| a unit's own stub, top contact and capm edge over its bottom plate | every unit alike | 0.74 fF a unit (380 fF a side) | scales every bit alike, no DNL |
| bottom plates and via3 pads of the same side next to a strip | every unit sees one strip of its side | included above | same for every unit |
| bottom plates of the other side | across the vss lines and at the comb ends | 1.1 fF a side in all | below 0.003 fF a unit, spread over all bits |
| m1 trunks and m2 taps | under the m2 shields or under bottom plates | part of the two rows above | none beyond them |
| m2 buses to the ports | outside the array, below it | none | none |
| vss shields, vss lines, dummies | strips and stubs | 182 fF (top_p), 153 fF (top_n) | attenuation only |
| top_p to top_n | comb ends | 0.6 fF | attenuation only |
| logic lines (up, dn) and driver supplies | none cross this cell | none | none |

No line that swings 1.8 V crosses the array, so the 2.4 times weighting per fF does not arise inside
this cell. The routes from the buses to the switches and from the combs to the comparator are outside
it and stay as estimates in frisar_core.

Summing the extracted couplings by bit, each side alone gives a mid-scale sum of +0.022 LSB (top_p)
and −0.028 LSB (top_n). The differential move cancels most of it, and the extracted cdac_dnl reads
−0.0034 LSB at tt, with every small bit within 0.0005 LSB.

### Results

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| dnl_mid_lsb, signed, no mismatch | −0.0034 | −0.0028 | −0.0041 | `signoff run signoff/cdac.toml`, extracted |
| err8_lsb | −0.0017 | −0.0014 | −0.0021 | `signoff sim signoff/cdac.toml cdac_dnl`, extracted |
| largest small-bit error (bits 0 to 5) | 0.0004 | 0.0004 | 0.0005 | same, extracted |
| span_ratio, bit moves over vref | 0.961 | 0.966 | 0.954 | same, extracted |
| span_ratio | 0.992 | | | same with `--schematic` |
| dnl_mid_lsb sigma, 30 fixed-seed samples | 0.029 | | | `signoff sim signoff/frisar.toml cdac_dnl --samples 30`, extracted |

span_ratio is the differential top-plate move of all nine bits over vref, with the 25 fF comparator
load on each top plate. Its drop from the schematic measures the top-plate parasitics of the drawn
array. The extracted netlist holds 1,156 instances of cap_mim_m3_1 w=2 l=2: the 1,024 units, each on
its own top and bottom net, and the 132 dummies with both plates on vss, which LVS drops and which
carry no charge in simulation. Each unit keeps the kit's model (9.25 fF at tt) and adds its 0.74 fF of
own wiring. cdac.wiring_fF is 3,605 fF over all nets, most of it on the bottom plates: bp8 has 337 fF
to vss, 190 fF to its own top plate and 164 fF to bp7, mainly where the pads of the two bits face.
The top plates have 182 fF (top_p) and 153 fF (top_n) to vss and 0.6 fF to each other.

The bench sees a coupling between the halves. With 1 fF added from bp8 to top_n, the tt deck that
`signoff sim signoff/cdac.toml cdac_dnl --schematic` writes gives dnl_mid_lsb = −0.054, and +0.054
with the same capacitor to top_p (ngspice on that deck, schematic).

### Converter on the extracted array

`signoff sim signoff/frisar.toml levels --corner tt` with the extracted array and the other blocks as
schematics gives max_error_lsb = 1.6 LSB (within ±2 LSB) and gain = 1.0375, with end codes 13 and
1009 for ±15/16 of full scale. It took 7.4 CPU minutes. A gain above 1 means a smaller input range,
and the array's top-plate parasitics account for about 3% of it (span_ratio 0.961 extracted against
0.992 on the schematic). The schematic array was not run through levels here. The largest errors,
+1.0 to +1.6 LSB, lie between +0.19 and +0.81 of full scale, and each code carries up to half an LSB
of dither. The same run on the layout before the shields were narrowed gave 1.67 LSB and a gain of
1.040.

### Extraction times

| run | units | time | tool |
|---|---|---|---|
| Magic alone, signoff's flat extraction script, a 80 × 78 µm clip of the flattened GDS | 289 | 0.5 s | wall clock |
| the same, whole cell | 1,156 | 1.0 s | wall clock |
| `signoff extract signoff/cdac.toml cdac`, extraction and LVS | 1,156 | 2 s | wall clock |
| `signoff run signoff/cdac.toml`, whole, with the fault | 1,156 | 10 s | wall clock |

The whole cell was extracted first because the script was ready before a partial run was set up.
The clip was timed afterwards.

### Failures

- **Top plates loaded by the other side.** The first placement gave sides as a checkerboard and put a
  strip in every row gap, top_p and top_n alternating. The extraction held 213 fF from top_p to top_n
  and 93 fF a side from each top plate to the other side's bottom plates, and cdac_dnl read a
  span_ratio of 0.862 at tt (extracted). By that ratio the converter's input range would shrink to
  about 0.87 of vref, below the levels bench's ±15/16 of full scale (an estimate, not simulated).
  Rows are now paired by side, with a strip only between rows of one side and a vss line between
  sides. span_ratio is now 0.961, with 0.6 fF between the top plates and 1.1 fF a side to the other
  side's bottom plates.
- **Bit 8 heavier at the array's edge.** In the first orientation the outer columns turned their top
  sides to the dummies, so they lacked the coupling from a neighbour's bottom plate that every other
  unit has. Summed from the extraction, bit 8 was 0.41 fF a side heavier than its share, about
  0.04 LSB at tt and more at the low cap corner. The outer columns now turn their pads to the dummies,
  so every unit has a unit's bottom plate across its top side.
- **Bottom plates loaded by the shields.** With a 1.2 µm m2 sheet under every row gap, bp8 had
  506 fF to vss, and the power bench at ss_cold (`signoff sim signoff/frisar.toml power --corner
  ss_cold`, extracted array) gave return_lsb = 0.0472 against 0.05, where the schematic array gives
  0.0329 in the same run with `--schematic`. The sheets are now 0.8 µm wide and lie only under the
  strips, which took bp8 to 337 fF, but return_lsb stayed at 0.0474, so the vss wiring does not set
  it. What remains on bp8 is its coupling to bp7 (164 fF) and to its own top plate (190 fF) besides
  the vss wiring. The row is met with 5% margin. More margin would come from the vcm switches, which
  were sized for estimated loads of 30 fF on bp8.
- **Via enclosures.** The first DRC run (`signoff run signoff/cdac.toml --only drc`) found m1 short
  of via1 at the trunk ends and m2 short of via2 at the dummies' drops. Both now reach 0.1 µm past
  their vias.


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

front_end after the fix, schematic, one run a corner (a configuration of the locked corners, and the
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

The same run at ff_hot (the levels_mean bench, same codes) gave residuals within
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

## Spectra and code density

measure/spectrum.py gives the averaged spectra of the model's codes, and measure/linearity.py the
code-density INL and DNL. scripts/plot_spectra.py draws both, with the front-end curve, as 640 × 400
PNGs whose title names the run. The tone is coherent (a prime number of cycles a record, no window).
tone_lsb makes one continuous stream of records, because the converter runs on from one record to
the next and so does its LFSR. Every record still sees exactly the same input samples.

| figure | bins left out | reference |
|---|---|---|
| sfdr_dbc | DC, the tone | the tone's bin over the largest other bin |
| spur_dbfs | DC, the tone | a full-scale sine, 512² / 2 LSB² |
| sndr_db | DC, the tone | the tone's bin over the sum of all other bins |
| floor ripple | DC, the tone, HD2 to HD5 | the mean floor of each 1 kHz band below 6 kHz over the mean floor above 6 kHz |
| cross floor | DC, the tone, HD2 to HD5 | mean magnitude of the averaged cross-spectrum |

The harmonic bins (HD2 to HD5, aliased) are named in the report and are not left out of SFDR.

### What the measurements can see

These figures come from the tests' ideal 10-bit quantiser with one LSB of rectangular dither (pytest,
synthetic codes, no model and no circuit).

- The averaged floor steadies with averaging but does not fall. Quantisation and dither noise of
  1/6 LSB² put it at −92 dBFS a bin at 4096 points and −98 dBFS a bin at 16384 points.
- The largest noise bin of an ideal converter at −40 dBFS is −88.5 dBFS over 16 × 4096 points and
  −96.0 dBFS over 64 × 16384 points. The ideal SFDR at −1 dBFS is 88.0 and 94.8 dBc. A spur nearer
  the floor than that reads high, by 0.3 dB at −80 dBFS over 16 × 4096 points.
- The SNDR of the ideal quantiser at −1 dBFS is 57.95 dB, against 57.96 dB from the noise powers.
- The cross floor of two independent channels falls by 8.4 dB from 1 to 64 records. It is a mean
  magnitude, so the expected fall is 10·log10(√64) less 0.52 dB (8.5 dB). Equal channels give 0.0 dB
  and half-common channels 2.2 dB.
- With the LFSR model's four shifts a conversion, the floor below 6 kHz lies within 0.35 dB of the
  floor above it at −40 dBFS over 16 × 16384 points. A register that shifts once a conversion raises
  the bands by 2.2 to 3.3 dB, as the plan's review found.
- A 1 kHz band holds only four bins at 4096 points, so over 16 × 4096 points the same four-shift
  codes read 1.13 dB of ripple from the averaging's own scatter. Over 64 × 16384 points they read
  0.22 dB. The ripple is therefore taken from the long records.
- power_spectrum and every figure of 64 × 16384 codes take 20 to 30 ms on one core of this machine,
  and reading them from a file of one code a line takes 70 ms more.

### Failures

- **Small-tone spur read 1.1 dB high.** The first test put a −85 dBFS spur under a −40 dBFS tone and
  read −83.9 dBFS over 16 × 4096 points (test_small_tone_spur_in_dbfs). The spur's bin also holds
  its share of the −92 dBFS floor, which averaging does not remove. The test now puts the spur at
  −80 dBFS and expects the spur plus the floor from the noise powers (−79.7 dBFS), and reads
  −79.6 dBFS.
- **Linearity picture over 100 kB.** An ideal converter's DNL of a few hundredths of an LSB, scaled
  to fill the panel, drew as a solid band (111 kB). The DNL and INL axes now span at least ±0.5 LSB.

## Real-number model

The model (model/frisar_model.sv) wraps the unchanged frisar_logic. It holds the sampled value at the
fall of sample, takes it through the 33-point sampled-charge curve by linear interpolation, and
decides at each fall of clk while cmp_en is high on the residue of the held value, the dither term
of the applied code, the signed bit weights, the offset and one Gaussian draw. The benches write its
parameter file into their run folder, and model/run.py runs the Verilator build from build/model/.
Every figure in this section comes from the model, not from a circuit.

| key | numbers | ideal |
|---|---|---|
| weights | 9, bits 8 down to 0 | 256 … 1 |
| dither | 16, codes 0 to 15 | (2k − 15)/32 |
| curve_input | 33, rising | −512 to 512 in steps of 32 |
| curve_output | 33 | equal to curve_input |
| offset | 1 | 0 |
| noise | 1, sigma | 0 |

Every number is in LSB of the array's end-point fit, and the input is in LSB of the ideal input.
The first conversion after reset is never dithered, as on transistors, because dither_en has not yet
passed its synchroniser when that conversion starts.

### Run times

Measured on this machine with ideal parameters, noise at 0.5 LSB and dither on, for a −1 dBFS sine.
The wall time is one call of `run_model` (writing the inputs, the model and reading the codes), and
the CPU time is the model's own. The first and last rows ran twice.

| record | channels | wall time | model CPU time |
|---|---|---|---|
| 16 × 4096 conversions | 1 | 0.8 to 1.1 s | 0.5 to 0.8 s |
| 16 × 4096 conversions | 2 | 1.1 s | 0.8 s |
| 64 × 16384 conversions | 2 | 10.6 to 13.3 s | 7.2 to 9.4 s |

The clock dominates, so the second channel adds little. A clean `make model` takes 9.8 s of wall
time and 15 s of CPU time on two cores.

### Failures

- **Verilator stopped on a comment of the RTL.** A line comment of frisar_logic.sv begins with
  "Verilator's", which Verilator reads as a pragma (BADVLTPRAGMA). The RTL stays as it is, and the
  build waives that error.
- **Code spread below the noise parameter.** With noise at 1 and 3 LSB and a DC input at a code
  centre, the code spread came out at 0.84 and 0.81 of sigma (tests/test_model.py, the first cut of
  the noise test). A numpy version of the same equations gives 0.83 and 0.80, so the model is right.
  Each of the ten decisions draws its own noise and the array has no redundancy, so the spread of
  the code is not the noise of one decision, and a 20% check on it would pass by a hair. The test
  now reads sigma from the share of codes just above a transition, where only the last decision is
  in doubt (0.307 and 0.304 LSB at 0.15 and 0.45 LSB above it, for 0.3 LSB), and holds the spread
  at 2 LSB within 5% of the numpy version.

## Logic through the OpenROAD flow

flow/run_flow.sh runs the stock OpenROAD flow scripts under $FLOW_HOME on frisar_logic for sky130hd,
with flow/config.mk and flow/frisar_logic.sdc. Yosys reads the SystemVerilog through read_slang
(SYNTH_HDL_FRONTEND = slang). The flow repairs at two corners, and OpenSTA then times the routed
netlist (6_final.v with the flow's OpenRCX SPEF) at each of them with 5% early and late derates
(flow/corner_timing.tcl). benches/flow.py reads the detailed route's DRC count from the flow's
metrics and the worst max and min path of each corner's report.

The kit's cell Liberty does not cover 1.71 V, 1.89 V or 85 C, so each corner takes the view just
outside the range. In this kit the cold ss view is the slower one (inv_2 rises in 33.8 ps cold and
27.3 ps hot at the smallest slew and load, ss at 1.60 V), and the hot ff view the faster one
(12.5 ps hot, 13.4 ps cold, ff at 1.95 V).

| corner | Liberty | use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, recovery and the pin bounds |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | hold and removal |

The port constraints follow the core's timing:

| port | constraint | reason |
|---|---|---|
| clk (in_bus[3]) | 62.5 ns, 0.2 ns setup and 0.05 ns hold uncertainty | 16 MHz from the core's clock buffer |
| comp (in_bus[2]) | 0 to 10 ns after the falling edge | the comparator evaluates while clk is low, within its 10 ns decision row |
| rst_n, dither_en (in_bus[1:0]) | 10 ns from the pin, no hold check | asynchronous, each into a two-flop synchroniser |
| out_bus[35:0] | out within 5 ns of the clock pin | the array takes 20 ns of the 31 ns high half to settle |

### Results

From `make flow` (routed netlist and extracted SPEF, second run, the one committed):

| figure | slow | fast |
|---|---|---|
| worst setup or recovery slack | 1.354 ns | 3.801 ns |
| worst hold or removal slack | 0.335 ns | 0.176 ns |

- Detailed route: 0 DRC violations and 0 antenna violations after four iterations.
- 74 flip-flops and 3,709 µm² of cells in a 9,774 µm² core.
- The worst setup path is an output against its 5 ns budget. The worst hold path is the removal
  check from the reset synchroniser to the LFSR at the fast corner (0.176 ns), and the worst
  register-to-register hold is 0.181 ns (reset_pipe).
- The flow took 1 min 39 s of wall time and about 2.1 CPU minutes with NUM_CORES = 2. The
  OpenSTA runs take under a second each.

The flow's own final report reads its SPEF back with 18 warnings (STA-1648, STA-1650) on the clock
buffers, whose names carry the bus bit in_bus[3], so its slack (1.66 ns) lacks the clock tree's wire
load. Our OpenSTA session annotates every driver except 12 floating outputs (dummy clock loads,
unused half-adder sums and a tie cell), so the rows take its reports.

## Logic power

The power bench's d_cosim run logs every change of the logic's inputs (benches/frisar_logic_cosim_tb.sv).
The routed netlist, with the kit's functional cell models and a unit delay on the flip-flops, replays
the log in Icarus (benches/logic_replay_tb.sv). The replay must give every code of the cosim run, and
a second replay writes a VCD over the eight measured conversions. OpenSTA annotates it on the
routed netlist with the flow's SPEF and reports the total (benches/logic_power.tcl). Every one of
the 982 cell pins takes its activity from the VCD, and the bench fails if any does not.

From `signoff sim signoff/frisar.toml power --corner tt` (extracted CDAC, other blocks schematic,
logic routed with extracted parasitics, tt Liberty):

| part | power |
|---|---|
| core vdd | 59.21 µW |
| core vref | 28.81 µW |
| logic, sequential | 51.1 µW |
| logic, clock tree | 35.5 µW |
| logic, combinational | 13.4 µW |
| logic, total | 100.03 µW |
| total | 188.05 µW, against 400 µW |

The flip-flops take about 43 fJ each a clock, close to the plan's 47 fJ. The replay gave the cosim
run's 10 codes.

At ss_cold and ff_hot the bench takes the nearest Liberty, sky130_fd_sc_hd__ss_n40C_1v76 and
sky130_fd_sc_hd__ff_100C_1v95, and prints which. OpenSTA on the tt run's VCD gives 94.4 µW and
127.3 µW with these views. The bench itself was not run at those corners, and the power row is
judged at tt.

### Failures

- **Logic power above the plan's estimate.** The first flow run gave 121.1 µW for the logic (OpenSTA
  on that run's routed netlist, replayed activity of the same power-bench conversions at tt),
  against the plan's 75 to 85 µW. The tree builder had put nine clkbuf_16 on 74 sinks (43 µW) and
  three bufinv_16 dummy loads on the leaves to balance them (12.7 µW). Limiting the tree to clkbuf_2
  and clkbuf_4 (CTS_BUF_LIST) gave 100.0 µW in the second run. The three bufinv_16 dummy loads are
  still there. clock_tree_synthesis -dont_use_dummy_load would remove them, and this was not run.

## Model bench

benches/model.py runs the front_end, cdac_dnl, dither, comparator_offset and comparator_noise decks of
its own corner or sample through signoff's header and netlist (benches/blocks.py), turns their figures
into the model's parameters (measure/parameters.py) and writes them into its run folder. The model
then converts 16 records of 4096 points at −1 and −40 dBFS (bin 127, 31.0 kHz), dither and noise on,
and, outside mismatch samples, 64 records of 16384 points at −40 dBFS (bin 509) on two channels. One
more record is converted first and dropped, because the first conversion after reset has no dither.

| parameter | from |
|---|---|
| weights | 2^k plus cdac_dnl's err_k, in LSB of the array's end-point fit |
| LSB in volts | cdac_dnl's span_ratio: 2 × span × vref / 1022 |
| curve | front_end's residue in volts over the array's LSB, plus the array value of the code applied at that level |
| dither | each code's plate voltages from the dither deck, the mean over the ten decision instants of its conversion, times the dither pair's move in cdac_dnl |
| offset | comparator_offset's threshold over the array's LSB |
| noise | comparator_noise's estimate (.noise) over the array's LSB |

The levels bench runs the same decks, less comparator_noise, and the model with its noise off on the
same conversions. The model's first conversion follows the same reset timing, so both see the same
dither codes.

### Front-end curve in the array's LSB

The front_end bench reports each level as its code plus the residue over vref/512. The array's LSB
is 3.5% smaller than that at tt, because the top plates carry parasitic capacitance, so the bench's
curve steps by about 0.07 LSB at zero input, where the applied code jumps from −31 to −1 (levels 15
and 16 in doc/front_end_tt.png). The model divides the residue by the array's own LSB instead, and its
curve is smooth there (bow −0.080, −0.083 and −0.057 LSB at −32, 0 and +32 LSB at tt). The bench's
own figure keeps the vref/512 scale; the step is odd and small, and it changes front_end.sfdr_dbc by
far less than the row's margin.

### Run time of front_end

The model and levels benches both run front_end, so its transient step went from 1 ns to 5 ns. At tt
the run took 187 s instead of 300 s, and the 33 points moved by 0.0012 LSB at most (`signoff sim`
against the clean-clone run of the previous commit, extracted CDAC).

Since the third model-check attempt front_end runs at reltol 1e-4, which took 6.5 minutes alone
at ff_hot instead of 2.5 (scratch runs on the same header).

### Results at tt

From `signoff sim signoff/frisar.toml model --corner tt` (model, parameters from block runs on the
extracted CDAC and schematic blocks):

| figure | value | limit |
|---|---|---|
| sfdr_dbc, −1 dBFS, 16 × 4096 | 78.32 dBc | ≥ 68 |
| sndr_db | 58.05 dB | ≥ 55 |
| spur_small_dbfs, −40 dBFS, 16 × 4096 | −88.74 dBFS | ≤ −80 |
| spur_small_long_dbfs, 64 × 16384 | −95.67 dBFS | ≤ −90 (stretch) |
| floor_ripple_db below 6 kHz, 64 × 16384 | 0.27 dB | |
| cross_floor_drop_db, 1 to 64 records | 8.65 dB | 7.5 to 9.5 |

The same command ran the ten mismatch samples at tt. SFDR lay between 73.17 dBc (sample 3) and
82.34 dBc, and the −40 dBFS spur between −88.98 and −85.84 dBFS (sample 3). At −1 dBFS the largest
harmonic is the third (−78.3 dBc at tt), which is the front end's bow of about 0.2 LSB.

These runs came before front_end applied each level's code at the expected gain (attempt 2 below).
The clean-clone CI run of commit 506d3b4, with those codes, gave sfdr_dbc 77.45 dBc at tt (75.50 at
ff_hot, 82.47 at ss_cold), spur_small_dbfs −88.61 dBFS at tt, and the ten samples 73.76 to 78.92 dBc
and −88.96 to −85.36 dBFS. With front_end at reltol 1e-4 (third model-check attempt below), the
clean-clone CI run of commit 343a8e2 gave 76.79 dBc at tt (75.59 at ff_hot, 79.46 at ss_cold),
−88.60 dBFS at tt, and the ten samples 72.76 to 80.20 dBc and −88.93 to −85.34 dBFS;
doc/datasheet.md has every row of that run.

The levels bench at tt (same command, levels) gave model_error_lsb = 1: the model and the transistors
differ by one code in 8 of the 32 codes and agree in the others.

### Planted fault

In a patched copy, tests/cases/slow_gate_discharge.patch took the model's SFDR to 60.25 dBc at tt
(`signoff sim ... model --corner tt --samples 0`), so its [[fault]] entry now names spec:sfdr. The
model takes the bent curve from its own front_end run, which is the path that review finding M4 asks
for.

### Second channel

With ideal parameters and 0.1 LSB of noise, 64 × 4096 points at −40 dBFS, the cross floor falls by
8.46 dB from 1 to 64 records. A copy of the model whose second channel starts 2^22 conversions from
the first (tests/cases/second_channel_naive_seed.patch) falls by only 6.46 dB, so the row
cross_spectrum_drop (7.5 to 9.5 dB) fails it (tests/test_model.py).

### Model against the transistors' mean codes

`make model-check` compares the mean code of 12 conversions a level from the transistors and from the
model on the same dither codes, at tt and ff_hot. The mean codes must agree within ±0.15 LSB.

- **Attempt 1: the residue scale.** As first built, the largest difference was 0.917 LSB at tt and
  0.417 LSB at ff_hot. Bounding the sampled value of each level from its twelve codes and dither
  codes showed a smooth error of about 2% of the front_end residue, up to 0.4 LSB at the ends
  (transistors below the model at −480 LSB, above it at +480 LSB). The front_end bench applied each
  level's ideal code, and with the front end's gain of 1.0375 that leaves a residue of up to 17 LSB
  at the ends. That residue is scaled by cdac_dnl's LSB, whose deck loads each top plate with 25 fF
  in place of the comparator and the off switch, and it is read with the preamplifier steered far
  from its state at the last decisions. The bench now applies the odd code nearest to the input
  times 1.0375 (the levels bench's gain at tt), so the residue stays within a few LSB at every level
  it can reach.

- **Attempt 2: codes at the expected gain.** With the new codes the largest difference is 0.083 LSB
  at tt and 0.250 LSB at ff_hot (`make model-check`, front_end at the same commit). At tt the
  model now sits on the transistors. At ff_hot the front end's gain is 1.0448, so the residue at
  ±416 LSB is still about 3 LSB, and the transistors lie up to 0.25 LSB below the model there at the
  positive end and above it at the negative end. Scaled from the first attempt (0.4 LSB for a 17 LSB
  residue) a 3 LSB residue should leave well under 0.1 LSB, so the residue alone does not explain
  ff_hot, and we have not found the rest. The next step is a front_end bench in which the logic
  itself finds each level's code through d_cosim, so that the residue is read under one LSB with the
  preamplifier as balanced as at the last decisions. d_cosim's Icarus shim prints "time reversal"
  errors after rejected time points, which void a plain deck, so that bench must be a command bench
  like the converter's. The miss stands in signoff/pending as model_check.

- **Attempt 3: the front_end deck's time-step accuracy.** A levels_mean run at ff_hot on commit
  506d3b4 gave the same 0.250 LSB. For each level, a sweep of the model's input (steps of 0.02 LSB,
  same dither codes) found the shifts at which all 12 model codes equal the transistors': +0.04 to
  +0.32 LSB at −13/16 of full scale, +0.10 to +0.20 at −11/16, −0.20 to −0.10 at +9/16 and −0.22 to
  −0.12 at +13/16, and near zero in the middle. That is a gain error of about 0.04% (3 fF of 8 pF),
  with the model's gain the larger. Two causes were tried and ruled out in scratch runs: front_end
  codes at ff_hot's own gain of 1.0448 moved the curve by 0.06 LSB at most and left 0.250 LSB; the
  converter deck at reltol 1e-3 without device bypass (its own options are 2e-3 with bypass) gave
  the same first 39 codes. front_end at reltol 1e-4 in place of the default 1e-3 moved its curve
  by +0.20 LSB at −512 LSB and −0.21 LSB at +512 LSB, nearly a straight line: at 1e-3 the sampled
  charge carried the gain error. With that curve the model's mean codes of the same ff_hot run
  differ by 0.167 LSB at +15/16 and 0.083 LSB at +11/16 of full scale and by nothing at the other
  14 levels. front_end now runs at reltol 1e-4; it took 6.5 minutes alone at ff_hot instead of 2.5.

  `make model-check` on commit 4724eb1 (front_end at reltol 1e-4) gives 0.083 LSB at tt (−0.083 at
  −15/16, nothing elsewhere) and 0.167 LSB at ff_hot (+0.083 at +11/16 and +0.167 at +15/16). The
  input sweep at ff_hot now finds shifts that include zero at 14 of the 16 levels; +11/16 needs
  +0.06 to +0.22 LSB and +15/16 +0.10 to +0.32 LSB, while +13/16 takes −0.04 to +0.06 LSB between
  them, so what is left is a bend of about 0.1 LSB at the positive end. The check is coarse there:
  a level moves by 1/12 LSB for each conversion whose code differs, and 0.167 LSB is two of twelve.
  The miss at ff_hot stands after three attempts, with 0.167 LSB as the best figure, in
  signoff/pending as model_check. The same sweep at tt needs no shift at 15 levels and −0.04 to
  −0.20 LSB at −15/16. The smallest shift that gives a level all its 12 codes is at most 0.10 LSB at
  ff_hot and 0.04 LSB at tt, so the front_end curve lies within the 0.25 LSB of the design review
  (M2) at both corners. The sweeps are scratch runs of the model on the make target's files and are
  not in the project.

## Comparator input layout

layout/comparator_input.tcl draws the cell from the generator's devices, each with its own tap ring
(`make layout`, into build/layout/comparator_input.gds). The two switch halves are mirror images about
x = 0, the comparator's axis, with top_p and inp on the left and top_n and inn on the right. The
logic sits on the axis between them. doc/comparator_input_layout.png is rendered from the GDS.

- **Rows.** The pfets stand on the top edge of a 6 µm channel and the nfets hang from its bottom edge,
  so every gate pad that faces the channel is at the same height. Each logic gate is a column of one
  pfet over one nfet that share a gate line. The 11 logic columns are 3 µm apart.
- **Switches.** Each transmission gate is a column of its own, the lvt pfet over the lvt nfet. The inner
  strips of both devices carry the top plate on one m2 line up to the array's edge, and the outer strips
  carry the comparator side on one m2 line down to an m3 bus at the comparator's edge. The reset device
  stands outside the gate with vcm on its outer strip.
- **Control lines.** connect_b, connect and reset are m3 tracks in the channel that run from the left
  switch half to the right one through the logic, so each one crosses both halves at mirrored places.
  The logic's own nets use shorter tracks below them.
- **Shields.** A vss line in m1 and m2 stands between the logic and each switch column (see Failures).
- **Supplies.** One nwell covers every pfet. An m1 rail at vdd runs above the pfet row and one at vss
  below the nfet row, and every tap ring is tied to its rail.

| port | edge | metal |
|---|---|---|
| top_p, top_n | top, facing the array | m2 |
| inp, inn | bottom, facing the comparator | m3 |
| enable, sample | bottom, between the logic columns | m2 |
| vcm | bus along the bottom | m3 |
| vdd, vss | rails | m1 |

connect, connect_b and reset are labelled on their tracks as well.

### Results

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| ron_max_ohm | 962.48 | 2143.3 | 719.39 | `signoff sim signoff/comparator_input.toml comparator_input --corner CORNER --schematic`, schematic |
| ron_max_ohm | 962.48 | 2143.3 | 719.39 | `signoff run signoff/comparator_input.toml`, extracted |

The row's limit is 3000 Ω. The bench is a DC sweep and the extraction adds only capacitance, so the
extracted figures equal the schematic's.

The capacitances below are summed from build/extracted/comparator_input.spice after
`signoff extract signoff/comparator_input.toml comparator_input`.

| net | to vss (fF) | all wiring (fF) |
|---|---|---|
| top_p | 1.5643 | 7.2514 |
| top_n | 1.5643 | 7.2514 |
| inp | 2.3049 | 9.1658 |
| inn | 2.3052 | 9.1662 |

The sides differ by less than 0.00005 fF on the top plates and by 0.0003 fF on the comparator side, to
vss and in all. The couplings of the top plates to connect (0.39770 fF) and connect_b (0.43622 fF) are the same
on both sides to five decimals, and to reset they are 0.05578 and 0.05581 fF. The
largest coupling of each top plate is 3.75 fF to the comparator side of its own gate, where the two m2
lines of the column run side by side.

| figure | value | run |
|---|---|---|
| comparator_input.area_um2 | 1168.4 (46 × 25.4 µm) | `signoff run signoff/comparator_input.toml`, report.json |
| comparator_input.wiring_fF | 148.0 | same |
| DRC (KLayout and Magic's full rules) | no violation | same |
| LVS | 28 devices and 9 ports match | same |
| extraction and LVS | 1.7 to 2.1 s wall clock | `signoff extract signoff/comparator_input.toml comparator_input`, three runs |
| whole configuration | 5.1 s wall clock | `signoff run signoff/comparator_input.toml` |

### Charge kick onto the top plates

A scratch deck, not in the project, ran the extracted cell in ngspice with the header that signoff
writes for each corner. Each top plate was a 4.7 pF capacitor started at the same voltage (0.3, 0.9 or
1.5 V), and each comparator side was loaded with 25 fF. sample fell at 50 ns, and enable rose at
100 ns and fell at 300 ns, each through 50 Ω with 0.2 ns edges. The deck ran at reltol 1e-6 and vntol
1 nV. The figure is v(top_p) − v(top_n) at 250 ns (gates closed) and at 390 ns (opened again).

| netlist | corner | 0.3 V | 0.9 V | 1.5 V |
|---|---|---|---|---|
| extracted | tt | −0.024 / −0.025 µV | 0.019 / 0.019 µV | 0.153 / 0.157 µV |
| extracted | ss_cold | −0.024 / −0.025 µV | 0.018 / 0.018 µV | 0.161 / 0.164 µV |
| extracted | ff_hot | −0.024 / −0.025 µV | 0.029 / 0.029 µV | 0.145 / 0.150 µV |
| first cut before the shields, extracted | tt | 49.5 / 75.2 µV | 50.0 / 75.9 µV | 52.0 / 77.9 µV |

The schematic gave less than 1e-13 V at every corner and voltage. The largest extracted figure is
0.16 µV, about 0.00006 LSB of 2.93 mV. Both plates move together by 2.6 mV at 0.9 V and tt on the extraction,
and by 0.7 mV on the schematic.

### Failures

- **Top plates coupled to the logic on one side only.** Magic couples lines up to 8 µm apart, and the
  outer logic columns stood 3.5 to 4 µm from the switch columns. The first cut gave top_p 0.095 fF to
  enable_b and top_n none, top_p 0.058 fF to reset against 0.247 fF for top_n, and 1.448 against
  1.344 fF to vdd (`signoff extract`, extracted). To vss the sides differed by 0.039 fF. In the
  charge-kick deck the plates ended 50 µV apart with the gates closed and 76 µV (0.026 LSB) after they
  opened again, at tt. A vss line in m1 and m2 now stands between the logic and each switch column,
  and the sides agree to the figures above.
- **Unused gate pads below the minimum m1 area.** The generator draws a gate pad at both ends of each
  device, and the end away from the channel is left unconnected. The first DRC run
  (`signoff run signoff/comparator_input.toml`) found 28 of these pads under 0.083 µm² in KLayout's
  deck and in Magic's rules. Each is now widened in m1 to 0.5 × 0.23 µm.

## Sampling switch layout

The switch is drawn by layout/bootstrap_switch.tcl (`make layout`, into
build/layout/bootstrap_switch.gds), and both sides of the converter use this one cell. Every device
comes from Magic's generator with its own guard ring, in two rows under the 24 × 24 µm boost
capacitor. The lower row holds the control inverter, Mchg, Mbot, Min and the main switch Ms, and the
upper row Mpdn, Mpcas, Mpup, Mtop, Mgcas and Mgoff. doc/bootstrap_switch_layout.png is rendered from
the GDS by scripts/render_layout.py.

| port | layer | where |
|---|---|---|
| vin | m2 | left edge, lower row |
| vout | m2 | right edge, lower row |
| sample | m2 | left edge, between the rows |
| vdd | m2 | left edge, between the rows |
| vss | m1 | outer guard ring |
| gate (probed by the bootstrap bench) | m1 | gate bar above the lower row |

- **Gate node.** The gate runs on m1 only. A bar joins the top gate contacts of Mchg, Min and Ms and
  closes round Ms on its vin side to reach the alternate contacts of its fingers. Mtop and Mgcas stand
  straight above Min and Ms, so their drains drop onto the bar, and a short bar in the upper row takes
  Mpup's gate to Mtop's drain. Devices that need only one gate contact are drawn with only that one.
- **Fingers.** Ms has four fingers of 4 µm, with vout on the two inner strips, and Mgcas and Mgoff two
  of 4 µm each, with the gate and gdis on their middle strips. cells/bootstrap_switch.spice carries
  the same nf, and its junction areas are those of the extracted layout.
- **Input and output.** vin enters on m2 from the left edge and vout leaves on m2 at the right edge,
  away from the gate bar. The bottom plate rises on m3 straight into the capacitor's m3 plate, and
  the top plate is reached on m4 from the plate's lower edge.
- **Thick oxide.** The four g5v0d10v5 devices lie together in the upper row, wholly inside the
  generator's thick-oxide marker, whose pieces merge. The thin-oxide well of Mchg (at the top plate)
  keeps the kit's 2 µm from the thick-oxide well of Mpup and Mtop.
- **Guard ring.** A p+ tap ring round the whole cell, strapped in m1, is the vss port. The rings of
  Mpdn and Mpcas, whose shared node pmid is pulled below ground when sample falls (design review N5),
  are joined in li to each other and to the outer ring, as are the rings of the nMOS devices in the
  lower row. Sources at vss join their own rings, except those of Mgoff, which reach the outer ring
  on m2.

### Results

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| bootstrap.vgs_ratio | 0.954 | 0.962 | 0.931 | `signoff sim signoff/bootstrap_switch.toml bootstrap --corner C --schematic`, schematic |
| bootstrap.vgs_ratio | 0.939 | 0.948 | 0.917 | `signoff run signoff/bootstrap_switch.toml`, extracted |
| bootstrap.ron_max_ohm | 58.7 | 58.3 | 58.3 | schematic, as above |
| bootstrap.ron_max_ohm | 59.8 | 60.0 | 59.0 | extracted, as above |

All four rows come from commit 61f8028. `signoff run signoff/bootstrap_switch.toml` ends SIGNOFF PASS
with zero DRC errors in KLayout and Magic and an LVS match. Its report.json gives
bootstrap_switch.area_um2 = 1191.4 and bootstrap_switch.wiring_fF = 112.0.

The extracted netlist (`signoff extract signoff/bootstrap_switch.toml bootstrap_switch`, 1.8 s wall
clock) gives the gate node 2.18 fF of wiring to vss and 7.46 fF in all. The largest other terms are
1.68 fF to the top plate, 1.03 fF to vin, 0.81 fF to gdis and 0.68 fF to vdd. The top plate has a
further 9.0 fF to vss. These wiring loads take about 0.015 off the ratio at every corner, as
Vgs ≈ vdd·Cb/(Cb + Cgate) predicts for some 20 fF against 1.15 pF.

Two other terms of the extraction matter elsewhere.

- vin and vout have 2.7 fF of wiring between them, mostly the parallel m1 strips of Ms's fingers. It
  adds to the off switch's feedthrough from the input to the top plate while the array converts.
- Beside the MIM device itself, the extraction holds 51.9 fF from the top to the bottom plate, where
  the m4 top plate covers the m3 bottom plate. Most of it is likely counted twice, because capm lies
  between the two. Removing that capacitor from signoff's own ff_hot deck (ngspice on
  build/signoff/bootstrap_switch/spec/bootstrap/ff_hot, a scratch run) gives vgs_ratio = 0.913, still
  above 0.9.

### Failures

- **Cells placed by their corner.** The generator puts a new cell's lower-left corner, not its centre,
  at the box, so the first build had every device shifted by half its size off its wires. Each cell
  is now moved onto its centre after it is generated.
- **First DRC run.** `signoff run signoff/bootstrap_switch.toml` found li short of the tap contacts at
  the guard ring's corners (li.5), m2 notches between via pads on the bottom-plate bar (met2.2) and m3
  notches on the top-plate via stack (met3.2). The ring now has 0.33 µm li, the bar is 0.37 µm wide
  and the stack's m3 0.4 µm.
- **Ron in the schematic's comment.** The comment beside Ms put Ron near 40 Ω at 1.75 V. The bootstrap
  bench gives 57.6 Ω at tt on the schematic as it was (one finger) and 58.7 Ω with four fingers
  (`signoff sim ... --corner tt --schematic`), within the specification's 100 Ω. The comment now says
  under 60 Ω.

### Planted fault

tests/cases/slow_gate_discharge.patch now plants the 2 µm discharge path in the layout as well as in
the schematic, as two fingers of 1 µm for Mgcas and Mgoff. On a clean copy of commit 4226b8d it
applies with `git apply --check`, and the patched copy's `make layout` and `signoff extract
signoff/bootstrap_switch.toml bootstrap_switch` give an LVS match, with zero DRC errors (`signoff run
... --only drc`). Its SFDR figures are still those of the runs with the switch as a schematic, since
the models configuration does not yet simulate the drawn switch.

## Comparator layout

The comparator is drawn as one cell by layout/comparator.tcl, which Magic runs in batch
(`make layout`, into build/layout/comparator.gds). It first sources layout/comparator_latch_input.tcl,
which draws the StrongARM input pair and its tail as a cell of its own, and places that cell inside
the comparator. Run alone, the same script labels the cell's ports and writes
build/layout/comparator_latch_input.gds, which the noise testbench needs because it biases the pair
alone. The copy inside the comparator carries no labels, so the flattened comparator has one name on
each net. doc/comparator_layout.png and doc/comparator_latch_input_layout.png are rendered from the
GDS by scripts/render_layout.py (`make render`).

Every device comes from Magic's sky130 generator with its own guard ring and no gate contact at the
bottom. Sources and drains leave downwards on m1 and gates upwards, onto m2 tracks in a channel below
and above each row. m3 trunks join the channels, and the two halves of the cell are mirror images
about its vertical axis, with every p-side net on the left.

| region, from the bottom | devices | matching |
|---|---|---|
| mirror row | xmref, xmtail1, xmtail2 as six 4 µm units and two dummies | D T R T, T R T D, interdigitated and centred |
| loads and bias string | xrlp, xrln as four 25 µm segments each in one guard ring; the four 27 µm bars of the bias string beside them | D A B A B, A B A B D, each half the mirror image of the other, a dummy at each end |
| input quad | xmp, xmn as two 4 µm units each in two rows, a dummy at every row end | A B over B A, common centroid |
| latch input cell | comparator_latch_input, its tail as two 0.5 µm halves | mirrored about the axis |
| regeneration and hold | nfet row, then pfet row, of comparator_regen and comparator_hold | mirrored about the axis, set_b side on the left |

The dummies have every terminal on vss (the loads' dummies on vdd), so LVS drops them. pre_p and
pre_n leave the loads from the tops of their last segments and run on two m3 trunks up through the
quad to the latch input gates. There is no bandwidth capacitor (see Failures). pre_n is the top
track of the latch input's gate channel, so one empty track below the regeneration row keeps that
row's vss track away from it, and the two outputs carry the same load.

| label | kind |
|---|---|
| inp, inn, clk_cmp, out, vdd, vss | ports, on m2 |
| pre_p, pre_n, drain_p, drain_n, set_b, reset_b | inner nets probed by the benches, on m2 |

Two schematic changes came with the drawing. comparator_latch_input moved into
cells/comparator_latch_input.spice with its devices unchanged, and each load is now four series
segments of 25 µm, as drawn. The segments add three contact heads each, so the loads are about 3%
higher. At tt the schematic's comparator_noise gave gain 8.435 and 0.245 mV rms with the segments
against 8.193 and 0.244 mV rms with one 100 µm bar (ngspice on the deck of
`signoff sim signoff/frisar.toml comparator_noise --corner tt --schematic`, loads edited by hand).

### Results

These are the figures of the first drawing, with xcbw. The drawing as it stands is in the last
table of "Bandwidth capacitor removed" below.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| comparator_offset_systematic, mV, extracted, no mismatch | +0.015 | 0.000 | +0.029 | `signoff run signoff/comparator.toml`, commit 9368715 |
| comparator_offset_systematic, mV, schematic, no mismatch | +0.005 | 0.000 | +0.005 | `signoff sim signoff/comparator.toml comparator_offset --schematic` |

| figure at tt | extracted | schematic | run |
|---|---|---|---|
| comparator_noise.vn_rms_mv | 0.190 | 0.245 | `signoff sim signoff/frisar.toml comparator_noise --corner tt` and the same with `--schematic` |
| comparator_noise.gain | 8.33 | 8.43 | same |
| comparator_decision.errors | 0 | 0 | `signoff sim signoff/frisar.toml comparator_decision --corner tt`, each vcm_in of 0.8, 0.9, 1.0 |
| comparator_decision.t_decide_ns | 1.40 | 0.48 | same |
| comparator_offset.offset_mv | +0.015 | +0.005 | `signoff sim signoff/frisar.toml comparator_offset --corner tt --samples 0` |

All extracted runs are on commit 9368715. The extracted noise is lower because the wiring adds about
15 fF to each preamplifier output, which lowers its pole. The same wiring and about 14 fF on each of
set_b and reset_b slow the decision to 1.4 ns, well inside the 31 ns half period at tt.

| figure | value | run |
|---|---|---|
| comparator.area_um2 | 2,611 µm² (cell 28.4 × 92.0 µm) | `signoff run signoff/comparator.toml`, report.json |
| comparator.wiring_fF | 198.4 fF | same |
| comparator_latch_input.area_um2 | 72.6 µm² | same |
| comparator_latch_input.wiring_fF | 9.2 fF | same |
| `signoff extract signoff/comparator.toml comparator_latch_input comparator`, extraction and LVS | 1.9 s wall clock | |
| `signoff run signoff/comparator.toml`, whole, with the fault | 47 s wall clock, 35 s of it the three offset runs | |

The planted fault tests/cases/comparator_quad_gate_swap.patch types the upper row of the input quad
with the other side's gate, so each input device has one unit on either input. LVS fails it.

### Failures

- **Via enclosures.** The first drawing failed DRC with 163 via.5a and 75 m2.5 errors in KLayout and
  1,320 via.5a errors in Magic, among others (`signoff run signoff/comparator.toml`). Square via
  contacts of 0.26 µm on 0.23 µm stubs and 0.26 µm tracks leave 0.055 µm of metal, where two adjacent
  edges need 0.085 µm. Every via1 and via2 now sits on 0.32 µm pads, tracks are 0.32 µm wide, and the
  li around each guard-ring tie covers the ring's corner, which removed a notch (li.3).
- **Offset from the order of the tracks.** Reordering the tracks to put clk_cmp between pre_p and
  pre_n and away from set_b moved the extracted offset from −0.04, +0.24 and −0.40 mV to −0.88, −0.75 and −1.03 mV (tt,
  ss_cold, ff_hot, `signoff run signoff/comparator.toml`), and ff_hot failed the ±1 mV row. The
  cross-coupled nets need tracks that span both halves, and set_b and reset_b sat at different
  heights. Every gate stub came up from below and ended at its own track, so the stubs of reset_b
  crossed two more tracks than those of set_b, and reset_b carried 13.0 fF against 12.4 fF on set_b
  (extracted netlist). Every stub now runs across its whole channel, the gate channels of the latch
  are in mirrored order with a vdd track at each end, and set_b and reset_b differ by 0.08 fF. The
  vdd tracks alone had given −1.31 mV at ff_hot, and with the stubs ff_hot gave −0.06 mV (`signoff sim signoff/comparator.toml comparator_offset --corner ff_hot`).
- **Decisions after a full-scale one at a crossing, extracted.** At ff_passives_high (ff, 1.89 V,
  85 C, res and cap high) the extracted comparator gave comparator_decision.errors = 8 and
  t_decide_ns = 31 at vcm_in 0.8 and 1.0, where the schematic gives 0 and 0.38 ns
  (`signoff sim signoff/crossings.toml comparator_decision --corner ff_passives_high --at vcm_in=0.8`,
  with and without `--schematic`). A hand run of that deck printed each decision. The six wrong ones
  are the half-LSB decisions that follow a full-scale one of the other sign. That input step ends
  at 520.5 ns, and the preamplifier's output difference falls from 646 mV at 521 ns to 31 mV at
  529 ns, a time constant of about 2.6 ns, so it is still on the side of the full-scale input when
  the latch fires at about 531 ns.
  Hand runs of the same deck located the load. With every wiring capacitor of the extracted
  netlist removed the deck passes, and so it does with only the 2.23 fF between pre_p and pre_n
  removed (0 errors, 1.46 ns), while 1.1 fF there still fails. On the schematic, 14 fF from each
  output to vss still passes (0 errors, 0.38 ns). The wiring adds about 15 fF to each output in all,
  of which 3.4 fF and 1.5 fF of the coupling between them come from the capacitor row (extraction
  of a copy without it). With the loads first drawn above the quad, pre_p carried 18.1 fF, and
  moving them under it cut that to 15.4 fF and left the eight errors unchanged. The locked corners
  pass on the extracted comparator (`signoff sim signoff/frisar.toml comparator_decision --corner
  ss_cold,ff_hot --at vcm_in=0.8,1.0`: 0 errors, 2.16 and 1.06 ns), and so do the crossings
  ss_cold_high, ff_hot_low and ss_passives_low at vcm_in 0.8 (0 errors, 1.68, 1.24 and 1.86 ns).
  The preamplifier's recovery at this crossing had too little margin for any wiring on its outputs,
  so the fix is in the circuit (next section).

### Bandwidth capacitor removed

The drawn outputs' wiring now does the job that xcbw did on the schematic, so we removed xcbw from
cells/comparator.spice and, in layout/comparator.tcl, the capacitor row with its dummy and the two m4
lines that balanced them. The latch input cell moved down onto the quad, which shortens the pre_p and
pre_n trunks by 6.35 µm. The extracted netlist (`signoff extract signoff/comparator.toml
comparator_latch_input comparator`, 2.0 s wall clock) gives these loads in fF.

| net | before, commit 1b17e84 | first cut | now, commit c6e97f7 |
|---|---|---|---|
| pre_p, all wiring | 15.41 | 11.47 | 11.45 |
| pre_n, all wiring | 15.78 | 12.07 | 11.73 |
| pre_p to vss | 7.20 | 4.93 | 4.92 |
| pre_n to vss | 7.58 | 5.57 | 5.23 |
| pre_p to pre_n | 2.23 | 0.62 | 0.62 |

In the first cut pre_n, the top track of the latch input's gate channel, ran beside the regeneration
row's vss track. One empty track between them brought the two outputs within 0.28 fF of each other
and moved the systematic offset from +0.088, +0.073 and +0.117 mV to −0.049 mV at each corner (tt,
ss_cold, ff_hot, `signoff sim signoff/comparator.toml comparator_offset`). Moving the drain tracks of
the upper quad row instead changed nothing.

A hand run of signoff's ff_passives_high deck at vcm_in 0.8, with pre_p and pre_n saved, read the
output difference 0.5 ns before each clock edge. For the half-LSB decision after a full-scale one of
the other sign it was +13.4 mV with the capacitor (the wrong side) and −11.6 mV without it, where the
same input after a half-LSB one gives −12.2 mV. The recovery thus leaves 0.6 mV at the output, about
0.08 mV referred to the input.

Figures on the extracted comparator follow. The before column is the drawing with xcbw, from the runs
recorded above and from hand runs, and the now column is commit c6e97f7.

| figure | before | now | run |
|---|---|---|---|
| comparator_decision.errors, ff_passives_high | 8 (vcm_in 0.8) | 0 | `signoff sim signoff/crossings.toml comparator_decision --corner ff_passives_high` |
| comparator_decision.t_decide_ns, ff_passives_high | 31 (vcm_in 0.8) | 1.04 | same |
| comparator_decision.errors, tt, ss_cold, ff_hot | 0 | 0 | `signoff sim signoff/frisar.toml comparator_decision --corner tt,ss_cold,ff_hot` |
| comparator_decision.t_decide_ns, tt, ss_cold, ff_hot | 1.40 at tt | 1.34, 1.84, 1.04 | same |
| comparator_decision.errors, ss_cold_high, ff_hot_low, ss_passives_low | 0 (vcm_in 0.8) | 0 | `signoff sim signoff/crossings.toml comparator_decision --corner ss_cold_high,ff_hot_low,ss_passives_low` |
| comparator_decision.t_decide_ns, same crossings | 1.68, 1.24, 1.86 | 1.48, 1.22, 1.84 | same |
| comparator_noise.vn_rms_mv, tt | 0.190 | 0.262 | `signoff sim signoff/frisar.toml comparator_noise --corner tt,ss_cold,ff_hot` |
| comparator_noise.vn_rms_mv, worst locked corner (ff_hot, vcm_in 0.8) | 0.230 | 0.309 | same |
| comparator_noise.vn_rms_mv, worst crossing (ff_hot_low, vcm_in 0.8) | 0.244 | 0.327 | `signoff sim signoff/crossings.toml comparator_noise --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high` |
| comparator_noise.vn_rms_mv, ff_passives_high, vcm_in 0.8 | 0.202 | 0.289 | same |
| comparator_noise.gain, tt | 8.33 | 8.33 | `signoff sim signoff/frisar.toml comparator_noise --corner tt` |
| comparator_offset_systematic, tt, ss_cold, ff_hot | +0.015, 0.000, +0.029 mV | −0.049 mV at each | `signoff run signoff/comparator.toml` |
| comparator.area_um2 | 2,611 µm² (28.4 × 92.0 µm) | 2,445 µm² (28.4 × 86.1 µm) | same, report.json |
| comparator.wiring_fF | 198.4 fF | 191.1 fF | same |

Every decision run covers vcm_in 0.8, 0.9 and 1.0, and every one gave 0 errors. The noise figures of
each run hold at vcm_in 0.8, 0.9 and 1.0, and the worst of all 21 is 0.327 mV rms against the 0.35 mV
design target. The noise figures before the change at ff_hot and ff_hot_low come from signoff's decks
of those runs with the extracted netlist of commit 1b17e84 in place of the new one. `signoff run
signoff/comparator.toml` ends SIGNOFF PASS, with no DRC violation in KLayout and Magic, LVS matching
40 devices and 6 ports, and the planted quad fault caught by LVS (75 s wall clock on two cores). The
fault's patch now carries the script's new context and applies with `git apply --check`.

Without its wiring the schematic has no bandwidth limit of its own. `signoff sim
signoff/frisar.toml comparator_noise --schematic` now gives 0.405 mV rms at tt and 0.490 mV at
ff_hot (vcm_in 0.8), and the ff_hot_low crossing gives 0.516 mV. These are under the
specification's 0.6 mV and above the 0.35 mV design target, which only the drawn comparator meets.
The schematic still makes every decision at ff_passives_high and ff_hot_low (0 errors, 0.38 and
0.46 ns).

The latch's reset edge kicks the preamplifier's outputs above vdd, and with less capacitance on
them the kick is larger. In the ff_passives_high hand run pre_p peaked at 2.17 V without the
capacitor against 2.10 V with it (vdd 1.89 V).

### Offset under mismatch, extracted

`signoff sim signoff/frisar.toml comparator_offset --corner tt --samples 30` misses the ±15 mV row on
the extracted comparator, and it missed it before this change too. The run before the change used
the same command with `--out` on the layout and schematic of commit 1b17e84.

| netlist | sigma | mean − 3σ | mean + 3σ | single samples |
|---|---|---|---|---|
| extracted, commit c6e97f7 | 5.11 mV | −15.39 mV | +15.26 mV | −7.30 to +11.55 mV |
| extracted, commit 1b17e84 (with xcbw) | 4.61 mV | −15.87 mV | +11.80 mV | −11.64 to +7.73 mV |
| schematic with xcbw, earlier run (Comparator offset) | 3.48 mV | −11.37 mV | +9.50 mV | −9.64 to +8.81 mV |
| schematic without xcbw, commit c6e97f7 | 4.17 mV | −13.21 mV | +11.82 mV | −8.83 to +10.26 mV |

The schematic run is `signoff sim signoff/frisar.toml comparator_offset --corner tt --samples 30
--schematic` and meets the row. Each netlist draws its devices apart, so the samples do not pair up.
With 30 samples a sigma is known only to about ±13%, so the two extracted runs do not differ, and
the extraction and the removed capacitor each seem to add a little. On
the nominal extracted netlist at tt, 10% more width in one latch input device moved the threshold by
−0.36 mV without xcbw and −0.66 mV with it, and 10% more width in one preamplifier input unit by
+3.00 and +3.03 mV (hand runs of signoff's comparator_offset deck). Removing the capacitor therefore
does not raise the offset's sensitivity. The miss is not yet explained.

## Front end on the drawn blocks

front_end's largest harmonic at −1 dBFS (front_end.sfdr_dbc, row limit 74 dBc) as each block was
drawn, all at the bench's cheaper settings:

| netlists | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| every block a schematic, the CDAC too | 80.08 | 82.62 | 77.84 | `signoff sim signoff/frisar.toml front_end --corner tt,ss_cold,ff_hot --schematic`, commit b4274ab |
| CDAC, switch and comparator_input extracted, first level read first | 76.58 | 71.90 | 75.33 | same without `--schematic`, commit b4274ab |
| the same, one conversion before the first level read | 77.94 | 80.05 | 76.46 | same, commit 13d8bd2 |
| every drawn block extracted, the curve the model takes | 78.58 | 80.55 | 76.66 | model.front_end_sfdr_dbc, clean-clone CI run of commit 9ee4930 |

The ss_cold figure of the second row is the first-level drift recorded under CI time. On the drawn
blocks the third harmonic is still the largest, and the largest bow about the end-point line grew
from 0.10 to 0.13 LSB on the schematics to 0.17 to 0.19 LSB. Under the model bench's 10 mismatch
samples at tt the worst sample gave 74.06 dBc, which meets front_end_sfdr_mismatch by 0.06 dB; its
sfdr_mismatch figure is 74.0 dBc against 68.

## CI time

A clean clone of commit 8814629, run as CI runs it on 8 cores, took 58 min 11 s of wall time and 336
CPU minutes. front_end ran 26 times at about 8 CPU minutes each and made two thirds of it, the levels
bench 13% and levels_cm 10%. On a machine of 2 cores that is about 170 minutes, past CI's limit of
120. The budget is 130 CPU minutes and 30 minutes of wall time on 8 cores with the switch and the
comparator drawn, so that the dither DAC, the array switches, the clock buffer and the core still fit
in 150. We made the long decks cheaper. No corner, sample, crossing or fault was dropped, no bench
shares results with another, and nothing is cached.

### Where the time points went

Scratch runs of the decks that signoff wrote at tt (ngspice's `rusage all`, schematic blocks and the
extracted array, commit 8814629):

- **front_end.** 12,040 accepted time points in the first 4.2 µs, 42% of them within 2.5 ns after a
  rising clock edge and 39% after a falling one, where the latch decides. 3 ms a Newton iteration, two
  thirds of it in the devices' load. Device bypass saved 2% and KLU 4% at reltol 1e-4.
- **Converter decks.** ngspice runs every deck that holds an XSPICE device at trtol 1 ("Reducing trtol
  to 1 for xspice 'A' devices" in the log). With trtol 7 (`.options xtrtol=7`) at reltol 2e-3 or
  1e-3 the 5 µs deck gave wrong codes (31 and 1 against 13), so the converter keeps trtol 1.

### Attempts

- **front_end, solver settings alone.** At reltol 1e-4, trtol 30 took 24% off the run and moved the
  first three levels by 0.002 LSB, trtol 70 took 48% off and moved them by 0.028 LSB, the same as
  reltol 1e-3. The error follows the product of reltol and trtol, so the settings alone could not
  reach the aim of 1 CPU minute within 0.02 LSB.
- **front_end, schedule.** The residue is read while the clock is high, with the latch in reset. The
  latch's decisions leave no charge on the held top plates, so the bench now holds the clock pin at
  vdd through its 50 Ω and applies each level's code at once at bit 8's edge. With KLU and a 20 ns
  longest step the 33 levels took 56 CPU seconds at tt instead of 500, and no level moved by more
  than 0.0026 LSB against the reference deck (clock running, one bit a cycle, reltol 1e-4, 5 ns grid)
  on the same netlists. scripts/gen_front_end.py writes both decks, the reference with --reference.
- **front_end, the first level on the extracted switch.** With the sampling switch and comparator_input
  drawn, ss_cold gave front_end.sfdr_dbc 71.9 dBc and a bow of 14.1 LSB. Level 0 was sampled right
  (−479.93 LSB on the top plates at the sampling instant), then the held plates drifted by 5 LSB in
  the next 30 ns, and the level came out 16 LSB short while every other level lay on the line. It is
  the first turn-off of the switch after the start. The bench now converts once at level 0's input
  before the first level it reads, and ss_cold gave 80.05 dBc and a bow of 0.17 LSB
  (`signoff sim signoff/frisar.toml front_end --corner ss_cold`, commit 13d8bd2). The first
  conversion after power-up is a case of its own, which a first_sample row will hold.
- **Converter decks, schedule.** The first conversion after reset is never dithered, so the level runs
  convert it before their first level and drop it, and keep every later conversion, because each
  level's input steps 30 ns after sample rises, early in its sampling phase. The levels bench went from
  4 conversions a level (2 dropped) to 2, 65.35 µs to 34.35 µs, and levels_cm from 17.35 µs to 10.35
  µs. In a levels_cm run at tt on the old schedule (commit 16e5b3a) the first conversion of every
  level but the first already lay within the spread of that level's kept codes.
- **Converter decks, solver settings.** Device bypass can freeze a latch near balance, and bypass
  without KLU was slower than neither (57 and 45 s for 5 µs at tt). comparator_decision with the
  converter's settings in place of its own (trtol 1, `tran 5n`) left 2 of 20 decisions unresolved at
  reltol 2e-3 and 12 at 5e-3, and none at 1e-3 or 1e-4 (tt, vcm_in 0.9, schematic comparator). The
  converter decks now run at reltol 1e-3 with KLU and no bypass. On the drawn blocks at tt a 5 µs
  deck took 74.5 s at reltol 1e-3 against 197 s at the reference 1e-4, with the same codes. A
  charge tolerance of 1e-15 at reltol 2e-3 resolved every decision of comparator_decision too, but
  cost the same.
- **Block decks.** dither's transient took a 0.5 ns longest step over 16.4 µs. A 5 ns longest step took
  41 s to 27 s at tt and moved no dither plate voltage in the sixth decimal, and the settling error
  by 1 nV. comparator_offset's bisection went from 12 to 10 steps, which leaves 39 µV between the
  bounds.
- **Rows that read a run already made.** The model bench runs front_end at every corner and sample
  and prints the largest harmonic of the curve that it takes (model.front_end_sfdr_dbc). The locked
  corners' front_end_sfdr row reads that figure, and front_end_sfdr_mismatch holds it over the model's
  10 samples, so the three front_end runs of their own are gone. The crossings keep theirs.

### The count and the clean-clone run

Runs of one CI, with every drawn block extracted. The CPU minutes a run are from runs at tt alone
unless a CI run is named. The levels, levels_cm and power figures are ngspice's own, as their benches
print them, from the clean-clone run of commit 4e5880a, which had the machine to itself.

| configuration | bench | runs | CPU minutes a run |
|---|---|---|---|
| frisar | levels (with its model comparison's block decks) | 3 | 9.6 to 10.0 |
| frisar | levels_cm | 6 | 1.8 to 2.1 |
| frisar | model (front_end, cdac_dnl, dither, comparator_offset, comparator_noise, the model) | 13 | 2.9 at tt |
| frisar | comparator_offset | 30 samples | 0.5 |
| frisar | power | 3 | 2.2 to 2.4 |
| frisar | cdac_dnl, comparator_noise, comparator_decision, dither, bootstrap, comparator_input | 30, 9, 9, 3, 3, 3 | 0.07, 0.05, 0.3, 0.45, under 0.1, under 0.1 |
| frisar | faults: slow_gate_discharge (model), dither_ditn_same_code (dither), swap_up_dn (logic) | 3, 3, 1 | 2.9, 0.45, under 0.5 |
| crossings | levels_cm | 4 | 3.1 to 3.2 |
| crossings | front_end, comparator_decision, comparator_noise, dither, bootstrap, comparator_input | 4, 12, 12, 4, 4, 4 | 1.05, 0.3, 0.05, 0.45, small |
| cdac, bootstrap_switch, comparator_input, comparator | their rows and faults | 3 each, comparator_offset 3 | under 0.5 |
| build and tests | flow, model, layouts, pytest | 1 | about 5 in all |

This count gives about 150 CPU minutes, more than the unloaded run printed, since its model and offset figures come from runs at tt alone with the long records. The clean-clone `.ci/run` of
commit 9ee4930 printed 187.2 CPU minutes and 30 min 8 s of wall time on 8 cores, while `make
sim-accuracy-all` ran beside it at the lowest priority, and ended green. The clean-clone run of commit
4e5880a (decks unchanged but for a comment) had the machine to itself and printed 136.9 CPU minutes and
22 min 48 s, with the same figures. In that run the levels bench took 9.6 to 10.0 CPU minutes a
corner, levels_cm 1.8 to 2.1 at the locked corners and 3.1 to 3.2 at the crossings, and power 2.2 to
2.4. The run of commit 8814629 had taken 336 CPU minutes and 58 min 11 s. The budget of 130 CPU
minutes is missed by 7. Most of what is left is the converter decks (levels,
levels_cm and power, about 80 CPU minutes at 15 CPU seconds a simulated µs on the drawn blocks), the
model bench's 16 runs and about 50 comparator_offset runs across the benches. The levers not yet
tried are a shorter tail after the last level (the last code is out most of a conversion before the deck ends),
a bisection with fewer transient steps in comparator_offset, and a converter deck whose time steps
are held short only while the latch regenerates, so that it could run at reltol 2e-3. Each needs
`make sim-accuracy` again. ci_cpu_time and the three aims a run stand in signoff/pending.

### Clean-clone run of a01faf9

Green, 333.73 CPU minutes and 53 min 18 s on 8 cores at 2.0 GHz, where the converter decks took two
to four times the CPU time of the run of 4e5880a (levels_cm 6.7 to 7.4 CPU minutes a run, power 5.0
to 7.6). The sequencer change is not the cause, because the tt power deck to 4 µs took 122 s with the
old sequencer and 117 s with the new one. A run of 4fd9957 failed because levels_cm at ss_cold_high ran
out of its 15 minutes of wall time with every configuration side by side, so the converter benches
now have 45 minutes.

## Solver settings against the reference

`make sim-accuracy CORNER=C` holds the cheaper settings of the long benches against the reference
settings on the netlists of the models configuration (extracted CDAC, the other blocks as
schematics). Its configuration is benches/accuracy/sim_accuracy.toml, which includes
signoff/common/blocks.toml and adds the four corners and three benches. It stays outside signoff/, so
`make signoff` and CI never run it. measure/solver_accuracy.py compares the runs and writes
build/sim_accuracy_C.txt, whose last line is PASS or FAIL. `make sim-accuracy-all` runs tt, ss_cold,
ff_hot and ss_cold_high in one signoff sim, two runs at a time.

| comparison | bench run | reference run | held to |
|---|---|---|---|
| front_end | benches/front_end.sp (clock held, every code at bit 8's edge, reltol 1e-4 with KLU, 20 ns longest step) | `scripts/gen_front_end.py --reference` (16 MHz clock, one bit a cycle, reltol 1e-4, the old time grid) | every level's sampled value within 0.02 LSB |
| converter | the four levels of levels_cm, two codes each, through convert_levels with SOLVER (reltol 2e-3, KLU) | the same with REFERENCE (reltol 1e-4) | identical codes |
| comparator_decision | benches/comparator_decision.sp as it is | scripts/gen_comparator_decision.py: SOLVER's options, trtol 1 and `tran 5n 2u` with no longest step | errors = 0 in both |

The comparator row has no reference run of its own. It asks whether the decisions that the converter
makes at its own settings are still resolved and right.

### Results at tt and ss_cold

Both runs are `make sim-accuracy CORNER=tt` and `make sim-accuracy CORNER=ss_cold` at commit 794884d,
one after the other. Each took about 9 minutes of wall time and 17 to 18 CPU minutes.

| figure | tt | ss_cold |
|---|---|---|
| front_end, largest difference of the sampled value | −0.0038 LSB at level 0 (−480 LSB) | +0.0059 LSB at level 1 (−450 LSB) |
| front_end.sfdr_dbc, bench / reference | 76.57 / 76.72 | 78.00 / 78.38 |
| converter codes at −15/16, −1/16, +1/16, +15/16 (SOLVER and REFERENCE alike) | 13 13, 478 478, 544 544, 1009 1009 | 16 16, 478 478, 544 544, 1006 1006 |
| converter, ngspice CPU minutes, SOLVER / REFERENCE | 2.1 / 5.0 | 1.9 / 5.0 |
| comparator_decision errors, own settings (t_decide_ns) | 0 (0.48) | 0 (0.64) |
| comparator_decision errors, converter's settings (t_decide_ns) | 2 (31.06) | 12 (30.90) |
| verdict | FAIL | FAIL |

The front_end bench passes at both corners with a margin of three or more, and the converter's codes
are identical. The comparator fails with the converter's settings at both corners.

### Failure: decisions with the converter's settings

At tt one decision is wrong, the eleventh, at +0.5 LSB. It is the first of the second frame, after
400 ns of −full scale with the clock stopped, and it counts twice, since the output never reaches
its side within the 31 ns window. At ss_cold the output mostly stays where it was, and 12 of the 20
checks fail, full-scale decisions among them. The input difference at the evaluation edge is the
same +1.465 mV under both settings at tt (a wrdata of v(inp) − v(inn)), so the input's settling is
not the cause, and the error lies in the comparator's own transient at the loose tolerance.

Scratch runs found the setting that makes the difference. Each is signoff's own deck of the make run
above (build/sim_accuracy/CORNER/spec/comparator_decision_converter/CORNER/run.sp) with its options
or tran line changed and the decisions echoed, run in ngspice alone. They are not in the project.

| options | tran | errors at tt | errors at ss_cold |
|---|---|---|---|
| reltol=2e-3 klu trtol=1 (the converter's) | 5n 2u | 2 | 12 |
| reltol=2e-3 trtol=1 (no KLU) | 5n 2u | 2 | 12 |
| reltol=2e-3 klu (trtol left at 7) | 5n 2u | 9 | not run |
| reltol=2e-3 klu trtol=1 | 5n 2u 0 1n | 2 | not run |
| reltol=2e-3 klu trtol=1 | 5n 2u 0 0.2n | 0 | 0 |
| reltol=2e-3 klu trtol=1 | 0.01n 2u 0 0.02n | 0 | 0 |
| reltol=1e-3 klu trtol=1 | 5n 2u | 0 | 0 |
| reltol=5e-4 klu trtol=1 | 5n 2u | 0 | 0 |
| reltol=1e-4 klu trtol=1 | 5n 2u | 0 | 0 |
| reltol=1e-4 | 5n 2u | 0 | 0 |

KLU makes no difference. reltol 2e-3 is the setting that fails, and reltol 1e-3 or a longest step of
0.2 ns brings every decision back at both corners. The bench's settings are left as they are.

A scratch run of the short converter deck at tt with reltol 1e-3 in place of 2e-3 (the deck that the
make run above wrote, build/sim_accuracy/tt/spec/converter_settings/tt/solver_converter.sp, run in
ngspice alone) took 2.9 CPU minutes against 2.1 and gave the same eight codes. The machine was shared
with other runs, so these times are rough.

### Converter at reltol 1e-3, the four corners

benches/converter.py now runs its decks at reltol 1e-3 with KLU and no bypass. `make
sim-accuracy-all` on commit 3ef5d3c (every drawn block extracted, the comparator without its
bandwidth capacitor) gave:

| figure | tt | ss_cold | ff_hot | ss_cold_high |
|---|---|---|---|---|
| front_end, largest difference of the sampled value (0.02 LSB) | +0.0104 LSB at −480 LSB | +0.0135 LSB at −210 LSB | +0.0056 LSB at +240 LSB | **+0.0308 LSB at −270 LSB** |
| front_end.sfdr_dbc, bench / reference | 78.36 / 77.93 | 80.25 / 80.46 | 76.52 / 76.76 | 78.82 / 77.35 |
| converter codes, SOLVER against REFERENCE | 0 of 8 differ | 0 of 8 differ | 0 of 8 differ | 0 of 8 differ |
| converter, ngspice CPU minutes, SOLVER / REFERENCE | 1.9 / 3.9 (about) | 1.8 / 3.9 | 1.8 / 4.7 | 1.7 / 4.1 |
| comparator_decision, converter's settings, errors (t_decide_ns) | 0 (1.42) | 0 (1.89) | 0 (1.11) | 0 (1.53) |
| verdict | PASS | PASS | PASS | **FAIL** |

The converter's settings now resolve every decision at every corner, and its codes match the
reference. front_end misses at ss_cold_high. The difference between the bench and the reference is
an odd bow, +0.017 LSB at −480 LSB, +0.031 at −270, zero at zero input and −0.030 at +270, so the
reference deck bends more than the bench there. Both give more than 74 dBc (77.35 for the
reference), so the crossing's row would pass either way, but the record does not hold at
ss_cold_high and stands in signoff/pending as sim_accuracy.

Two scratch runs at ss_cold_high split the miss (signoff's decks of that run with one line changed,
ngspice alone, not in the project). The reference deck with its clock pin held at vdd lay 0.030 LSB
from the reference and 0.021 LSB from the bench, so the latch's decisions, which the bench leaves
out, make most of it. The bench deck with the clock running lay 0.014 LSB from the reference, within
the check, but took 7.3 CPU minutes instead of about 1. At this crossing the latch's decisions thus
leave about 0.03 LSB of charge on the top plates, which the bench does not see.

## Power-up reset

The converter benches start with the supplies up and drop the first conversion, so none saw a
power-up. benches/power_up.py ramps the supplies from 0 V in 1 µs, releases rst_n at 1.5 µs and drives
the logic's outputs through buf_2 cells. At tt on commit 2086b4c the first code was 813 against 1010
and 1010 (−197 LSB), with valid high. Reset held sample high, and the sampling switches charge their
boost capacitors only while sample is low, so top_p reached 1.047 V of a 1.603 V input. Reset now
holds sample low, and the first conversion samples four cycles from the same edge 0. At tt on
commit 2fd7824 the first code was 1010 against 1010 and 1009.

The bench first took 4.6 CPU minutes at tt (commit 7e772cf). A 1 nH package path on the logic's
supply rang against the buffers alone and added a fifth more time points, so it went, and two
following codes replaced three, which gives 2.6 CPU minutes at tt (commit 2086b4c).
