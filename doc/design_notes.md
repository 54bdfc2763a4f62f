# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
schematic unless an entry says otherwise, and each names the bench that gave it. A block is described
only as far as its failures need; the datasheet gives the figures as they stand.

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

The comparator_offset bench finds the decision threshold by bisection, one mismatch sample a run,
with the inputs through 50 Ω onto 4.7 pF a side at 0.9 V and clk_cmp at 16 MHz with 1 ns edges. Two
searches run side by side, one from each held output state, and the bench prints their mean as
offset_mv and their difference as hysteresis_mv. A decision not within a tenth of vdd of a rail, a
priming decision that comes out wrong, a transient that stops early or a search that ends at the edge
of its range prints an error and no figure. On the schematic with the bandwidth capacitor (seeds 1
to 30, tt) sigma was 3.48 mV and mean ± 3σ −11.37 to +9.50 mV against ±15 mV, and the two searches
ended within one 0.01 mV step of each other in every sample, so the held state leaves no measurable
memory.

- **Runs stopped at clock corners.** With a 0.02 ns maximum step, 5 of 30 samples at tt stopped with
  a timestep too small at the corner of a clock edge, where a time point landed a rounding error short
  of it. The maximum step is now 0.01987 ns, off the clock's 0.25 ns grid, and every sample ran.
- **The threshold moves with the time step.** Hand runs of sample 3 at tt gave −9.63 mV with a
  0.01 ns maximum step, −9.75 mV with 0.05 ns and −11.88 mV with a false hysteresis of 5.3 mV with
  0.1 ns. The latch resolves an imbalance of a few microvolts, so the step stays near 0.02 ns.
- **A search that ran to the edge.** The first cut moved the wrong bound after each decision and
  ended at −20 mV at tt with no mismatch. The edge check printed an error in place of a figure.
- **Another draw by hand.** A run.sp started without signoff's start-up file (ngbehavior=hsa) drew
  another sample for the same seed. To repeat a sample by hand, point SPICE_USERINIT_DIR at the
  run's build/signoff/NAME/spice folder.

## Planted dither fault

tests/cases/dither_ditn_same_code.patch gives the ditn tree the same gates as the ditp tree, the slip
of copying one tree to make the other, so the dither becomes a common-mode step with no differential
part. The dither_settling row reads each plate against its own tap and catches it at every corner:
settle_err_mv was 0.650, 0.707 and 0.601 mV clean and 703.1 mV patched at tt, ss_cold and ff_hot
(signoff run of a scratch configuration with the dither bench, its row and the fault, schematic).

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
  A one-conversion run went from 30 s to 9 s, and the bench from about 16 to 6.9 to 8.6 CPU minutes a
  corner (two clean-clone runs).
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

layout/cdac.tcl places one cap_mim_m3_1 unit of 2 × 2 µm from Magic's generator for each of the 1,024
units of cells/cdac.spice, in 32 rows and 32 columns inside a ring of 132 dummies with both plates at
vss. Each position and its point image about the centre hold the same bit and side, so every bit's
centroid is the centre. Rows are paired by side: an m4 strip between the two rows of a side takes
every unit's top contact, the strips of each side join as one comb, and an m4 line at vss runs
between rows of different sides. Bottom plates drop to m1 trunks under m2 vss shields and leave the
array downwards, away from the combs. No line that swings 1.8 V crosses the array.

The extraction (`signoff extract signoff/cdac.toml cdac`) gives each unit 0.74 fF of its own wiring,
the top plates 182 fF (top_p) and 153 fF (top_n) to vss, 0.6 fF to each other and 1.1 fF a side to
the other side's bottom plates. Summed by bit, each side alone gives a mid-scale sum of +0.022 LSB
(top_p) and −0.028 LSB (top_n), which the differential move mostly cancels. The bench is sensitive
to a coupling between the halves: 1 fF from bp8 to top_n moves dnl_mid_lsb to −0.054 LSB, and to
top_p to +0.054 LSB (ngspice on the tt deck of `signoff sim signoff/cdac.toml cdac_dnl --schematic`).

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| dnl_mid_lsb, signed, no mismatch | −0.0034 | −0.0028 | −0.0041 | `signoff run signoff/cdac.toml`, extracted |
| largest small-bit error (bits 0 to 5) | 0.0004 | 0.0004 | 0.0005 | `signoff sim signoff/cdac.toml cdac_dnl`, extracted |
| span_ratio, bit moves over vref | 0.961 | 0.966 | 0.954 | same, extracted (0.992 at tt on the schematic) |
| dnl_mid_lsb sigma, 30 fixed-seed samples | 0.029 | | | `signoff sim signoff/frisar.toml cdac_dnl --samples 30`, extracted |

span_ratio is the differential top-plate move of all nine bits over vref with 25 fF of comparator
load on each top plate; its drop from the schematic is the drawn array's top-plate parasitics, which
raise the converter's gain by about 3%.

- **Top plates loaded by the other side.** The first placement made the sides a checkerboard with a
  strip in every row gap, top_p and top_n alternating. The extraction held 213 fF from top_p to top_n
  and 93 fF a side to the other side's bottom plates, and cdac_dnl read a span_ratio of 0.862 at tt,
  which would shrink the input range below the levels bench's ±15/16 of full scale. Rows are now
  paired by side with a vss line between sides, which gives the figures above.
- **Bit 8 heavier at the array's edge.** The outer columns first turned their top sides to the
  dummies, so they lacked the coupling from a neighbour's bottom plate that every other unit has, and
  bit 8 was 0.41 fF a side heavy, about 0.04 LSB at tt (summed from the extraction). The outer
  columns now turn their pads to the dummies.
- **Bottom plates loaded by the shields.** With a 1.2 µm m2 sheet under every row gap, bp8 had 506 fF
  to vss, and the power bench at ss_cold gave return_lsb = 0.0472 against 0.05 (0.0329 with the
  schematic array). Sheets of 0.8 µm under the strips alone took bp8 to 337 fF but left 0.0474, so
  the vss wiring did not set it; bp8's coupling to bp7 (164 fF) and to its own top plate (190 fF)
  remain. Wider vcm switches on bits 8 to 5 fixed it (Whole converter).
- **Via enclosures.** The first DRC run (`signoff run signoff/cdac.toml --only drc`) found m1 short
  of via1 at the trunk ends and m2 short of via2 at the dummies' drops. Both now reach 0.1 µm past
  their vias.

## Front end

The front_end bench (benches/front_end.sp, written by scripts/gen_front_end.py) drives frisar_core
with no logic. Each of 33 levels (j/16 of full scale) is sampled through the bootstrap switches, an
odd code near the input is applied, and the top-plate residue read before the last decision gives
the sampled input in LSB. measure/front_end.py takes the bow against the end-point line and passes a
−1 dBFS sine through a cubic spline of the curve for the harmonics.

### Check against the transistors

`make levels-mean CORNER=tt` (levels bench, 12 conversions a level after one discarded, schematic,
dither on) was compared with the front_end curve of the same circuit at its 16 levels. The plain
curve missed the mean codes by up to 0.39 LSB at tt and 0.15 LSB at ff_hot. The cause is the dither
term: the 12 dither codes of a level do not average to 7.5, and the quantiser rounds each dithered
sample. scripts/front_end_vs_levels.py gives every kept conversion its own dither code
(tests/lfsr_model.py), quantises curve plus dither and fits the quantiser's gain and offset once a
corner, and the curve then reproduces every level within 0.066 LSB at tt and 0.063 LSB at ff_hot.
The HD2 of −70 dBc in the transistors' residuals is this sampling term; the curve itself is odd, with
HD2 under −100 dBc. The ff_hot comparison used the first landing's ff_hot residuals with the tt run's
conversion instants and dither codes, which are the same at every corner.

### Causes and fix

As first landed, the curve at tt had a bow of 0.74 LSB and HD3 of −60.7 dBc, and −58.7 dBc at ff_hot
(schematic). Scratch copies split it: the comparator replaced by 22 fF a side gave −64.1 dBc, a
sampling switch of half the width −67.6 dBc, and a gate discharge path of 8 µm in place of 2 µm
−82.5 dBc. Most of the bow was the switch's turn-off: the 2 µm path took the gate to vin + 0.7 V in
1.46 ns at a 0.15 V input and 0.98 ns at 1.65 V, most likely with the bottom-plate nfet on before the
input nfet let go. The preamplifier's gate and Miller charge gave the rest (HD3 −71 dBc with the
comparator on the plates and the 8 µm path). Two changes fixed it:

- **Sampling switch turn-off.** The gate discharge path is 8 µm and the sample inverter's pfet 4 µm,
  so the gate falls fast through vin + Vth at every input.
- **Comparator parked while sampling.** comparator_input stands between the top plates and the
  comparator. While the array samples, its vcm switches hold both preamplifier gates at vcm with the
  transmission gates open; the gates close one cycle after the sampling instant, so the charge the
  preamplifier trades with the array no longer depends on the input.

front_end then gave 84.0, 89.4 and 82.7 dBc at tt, ss_cold and ff_hot and 83.0 to 85.8 dBc at the
four crossings, with bows of 0.064 to 0.136 LSB (schematic; the drawn blocks are in Front end on the
drawn blocks). The curve's scatter about an 11th-order fit is 0.005 LSB rms at tt. `make levels-mean
CORNER=tt` gave residuals within ±0.145 LSB against 0.658 LSB as landed, and the curve reproduced the
mean codes within 0.054 LSB with each level's dither codes. Attempts that failed on the way:

- **Transmission-gate noise at ss_cold.** A plain pfet_01v8 8/0.15 in the gates, barely on at 1.0 V
  common mode, raised the comparator noise estimate at ss_cold from 0.179 to 0.268 mV rms (scratch
  copy of comparator_noise, .noise estimate). pfet_01v8_lvt 8/0.35 gives 0.191 mV rms.
- **Boost ratio at ff_hot.** The wide discharge path loads the boosted gate, and the bootstrap bench
  gave vgs_ratio 0.902 at ff_hot against 0.90. The boost capacitor is now 24 × 24 µm (0.929).
- **Full-scale levels off by 0.9 LSB at ff_hot_low.** The first cut held the preamplifier gates at vcm
  until edge 5, and a plate at 1.65 or 0.15 V leaked about 0.1 µA through the open gates into the
  gate tied to vcm, so the bow reached 0.82 LSB beyond ±448 LSB. The vcm switches now open at the
  sampling instant, and the ends came back within 0.14 LSB.
- **First level lost in the bench.** The first run started with sample high, so the boost capacitors
  had never been charged and level 0 read 50 LSB off. Sample now starts low.

tests/cases/slow_gate_discharge.patch draws the 2 µm discharge path again, in the schematic and the
layout. A patched copy gave front_end.sfdr_dbc = 61.9 dBc and the model's SFDR 60.25 dBc at tt, so
the fault entry names spec:sfdr.

## Spectra and code density

measure/spectrum.py gives the averaged spectra of the model's codes and measure/linearity.py the
code-density INL and DNL. The tone is coherent (a prime number of cycles a record, no window), and
tone_lsb makes one continuous stream of records, as the converter and its LFSR run on from one record
to the next. SFDR leaves out DC and the tone only, so the harmonics count. What the measurements can
see, from the tests' ideal 10-bit quantiser with one LSB of rectangular dither (pytest, synthetic
codes):

- The averaged floor steadies but does not fall: −92 dBFS a bin at 4096 points, −98 dBFS at 16384.
  The largest noise bin of an ideal converter at −40 dBFS is −88.5 dBFS over 16 × 4096 points and
  −96.0 dBFS over 64 × 16384 points, so a spur nearer the floor than that reads high.
- The cross floor of two independent channels falls by 8.4 dB from 1 to 64 records, against 8.5 dB
  expected for a mean magnitude.
- With four LFSR shifts a conversion the floor below 6 kHz lies within 0.35 dB of the floor above it
  at −40 dBFS over 64 × 16384 points; one shift a conversion raises the bands by 2.2 to 3.3 dB. Over
  16 × 4096 points the averaging's own scatter reads 1.13 dB, so the ripple is taken from the long
  records.

- **Small-tone spur read 1.1 dB high.** A −85 dBFS spur under a −40 dBFS tone read −83.9 dBFS over
  16 × 4096 points, because its bin also holds its share of the −92 dBFS floor. The test now puts the
  spur at −80 dBFS and expects spur plus floor (−79.7 dBFS), and reads −79.6 dBFS.
- **Linearity picture over 100 kB.** A DNL of a few hundredths of an LSB, scaled to fill the panel,
  drew as a solid band. The DNL and INL axes now span at least ±0.5 LSB.

## Real-number model

The model (model/frisar_model.sv) wraps the unchanged frisar_logic. It holds the sampled value at the
fall of sample, takes it through the 33-point sampled-charge curve by linear interpolation, and
decides at each fall of clk while cmp_en is high on the residue of the held value, the dither term
of the applied code, the signed bit weights, the offset and one Gaussian draw. Its parameters, in
LSB of the array's end-point fit, are nine weights, sixteen dither terms, the curve's 33 input and
output points, the offset and the noise sigma. The first conversion after reset is never dithered,
as on transistors. With ideal parameters a 16 × 4096 record takes about 1 s of wall time and
64 × 16384 points on two channels 11 to 13 s.

- **Verilator stopped on a comment of the RTL.** A line comment of frisar_logic.sv begins with
  "Verilator's", which Verilator reads as a pragma (BADVLTPRAGMA). The RTL stays as it is, and the
  build waives that error.
- **Code spread below the noise parameter.** With noise at 1 and 3 LSB the code spread came out at
  0.84 and 0.81 of sigma in the first noise test, and a numpy version of the same equations gave 0.83
  and 0.80, so the model is right: ten decisions each draw their own noise in an array without
  redundancy. The test now reads sigma from the share of codes just above a transition, where only
  the last decision is in doubt, and holds the spread at 2 LSB within 5% of the numpy version.

## Logic through the OpenROAD flow

flow/run_flow.sh runs the stock OpenROAD flow scripts on frisar_logic for sky130hd, with Yosys reading
the SystemVerilog through read_slang, and OpenSTA times the routed netlist with the flow's SPEF at
two corners with 5% derates (flow/corner_timing.tcl). The kit's Liberty does not cover 1.71 V,
1.89 V or 85 C, so each corner takes the view just outside the range: sky130_fd_sc_hd__ss_n40C_1v60
(the slower, for setup, recovery and the pin bounds) and sky130_fd_sc_hd__ff_100C_1v95 (the faster,
for hold and removal). comp is constrained to arrive within 10 ns of the falling clock, the
comparator's decision row, and the outputs to leave within 5 ns of the clock pin, as the array takes
20 ns of the 31 ns high half to settle.

The flow's own final report reads its SPEF back with 18 warnings (STA-1648, STA-1650) on the clock
buffers, whose names carry the bus bit in_bus[3], so its slack lacks the clock tree's wire load. The
project's OpenSTA session annotates every driver except 12 floating outputs, so the rows take its
reports.

## Logic power

The power bench's d_cosim run logs every change of the logic's inputs, the routed netlist replays the
log in Icarus with the kit's functional cell models and must give every code of the cosim run, and
OpenSTA annotates the replay's VCD on the routed netlist with the flow's SPEF. Every one of the 982
cell pins must take its activity from the VCD.

- **Logic power above the estimate.** The first flow run gave 121.1 µW for the logic against the
  plan's 75 to 85 µW (OpenSTA, replayed power-bench conversions at tt). The tree builder had put nine
  clkbuf_16 on 74 sinks (43 µW) and three bufinv_16 dummy loads on the leaves (12.7 µW). Limiting the
  tree to clkbuf_2 and clkbuf_4 (CTS_BUF_LIST) gave 100.0 µW. The dummy loads are still there;
  clock_tree_synthesis -dont_use_dummy_load was not run.

## Model bench

benches/model.py runs the front_end, cdac_dnl, dither, comparator_offset and comparator_noise decks of
its corner or sample, turns their figures into the model's parameters (measure/parameters.py) and
converts 16 records of 4096 points at −1 and −40 dBFS and, outside mismatch samples, 64 records of
16384 points at −40 dBFS on two channels, after one dropped record.

| parameter | from |
|---|---|
| weights | 2^k plus cdac_dnl's err_k, in LSB of the array's end-point fit |
| LSB in volts | cdac_dnl's span_ratio: 2 × span × vref / 1022 |
| curve | front_end's residue over the array's LSB, plus the array value of the code applied |
| dither | each code's plate voltages from the dither deck over its ten decisions, times the dither pair's move in cdac_dnl |
| offset, noise | comparator_offset's threshold and comparator_noise's .noise estimate over the array's LSB |

The levels bench runs the same decks, less comparator_noise, and the model with its noise off on the
same conversions and dither codes. The front_end bench's own figure scales the residue by vref/512,
3.5% more than the array's LSB at tt, which puts an odd step of about 0.07 LSB at zero input; the
model divides by the array's own LSB, and its curve is smooth there.

With ideal parameters and 0.1 LSB of noise the cross floor falls by 8.46 dB from 1 to 64 records. A
copy whose second channel starts 2^22 conversions from the first
(tests/cases/second_channel_naive_seed.patch) falls by only 6.46 dB, so the row cross_spectrum_drop
(7.5 to 9.5 dB) fails it.

### Model against the transistors' mean codes

`make model-check` compares the mean code of 12 conversions a level from the transistors and from the
model on the same dither codes, at tt and ff_hot, within ±0.15 LSB.

- **Attempt 1: the residue scale.** As first built the largest difference was 0.917 LSB at tt and
  0.417 LSB at ff_hot, a smooth error of about 2% of the front_end residue. The bench applied each
  level's ideal code, and with the front end's gain of 1.0375 that left residues up to 17 LSB, read
  with the preamplifier far from its state at the last decisions. The bench now applies the odd code
  nearest the input times 1.0375, which keeps the residue within a few LSB.
- **Attempt 2: codes at the expected gain.** That gave 0.083 LSB at tt and 0.250 LSB at ff_hot, where
  the transistors lay up to 0.25 LSB below the model at the positive end and above it at the
  negative end. Codes at ff_hot's own gain of 1.0448 moved the curve by 0.06 LSB at most, and the
  converter deck at a tighter tolerance gave the same codes, so neither was the cause.
- **Attempt 3: the front_end deck's accuracy.** Sweeping the model's input per level showed a gain
  error of about 0.04%, the model's gain the larger. front_end at reltol 1e-4 in place of 1e-3 moved
  its curve by +0.20 LSB at −512 LSB and −0.21 LSB at +512 LSB, nearly a straight line: the sampled
  charge carried the gain error. front_end now runs at reltol 1e-4. `make model-check` on commit
  4724eb1 gives 0.083 LSB at tt and 0.167 LSB at ff_hot (+0.083 at +11/16, +0.167 at +15/16), a bend
  of about 0.1 LSB at the positive end seen as two differing codes in twelve. A shift of the model's
  input of at most 0.10 LSB (ff_hot) and 0.04 LSB (tt) gives every level all its codes, within the
  0.25 LSB of design review M2. The miss at ff_hot stands in signoff/pending as model_check.

## Comparator input layout

layout/comparator_input.tcl draws the cell as two switch halves mirrored about the comparator's axis,
with the logic between them on the axis. Each transmission gate is a column of its own, the lvt pfet
over the lvt nfet, with the top plate on one m2 line up to the array's edge and the comparator side
on one m2 line down to an m3 bus. connect, connect_b and reset run as m3 tracks through both halves,
so each crosses them at mirrored places. `signoff run signoff/comparator_input.toml` gives ron_max
962, 2143 and 719 Ω at tt, ss_cold and ff_hot against 3000 Ω, the same as the schematic, since the
bench is a DC sweep. In the extracted netlist the sides differ by less than 0.00005 fF on the top
plates and 0.0003 fF on the comparator side, and the couplings of the top plates to connect,
connect_b and reset agree to five decimals. A scratch deck with the extracted cell between 4.7 pF
plates and 25 fF loads (reltol 1e-6, ngspice) left at most 0.16 µV between the plates after the gates
closed and opened, about 0.00006 LSB.

- **Top plates coupled to the logic on one side only.** Magic couples lines up to 8 µm apart, and the
  outer logic columns stood 3.5 to 4 µm from the switch columns. The first cut gave top_p 0.095 fF to
  enable_b and top_n none, and 0.058 against 0.247 fF to reset (extracted). In the charge-kick deck
  the plates ended 50 µV apart with the gates closed and 76 µV (0.026 LSB) after they opened, at tt.
  A vss line in m1 and m2 now stands between the logic and each switch column.
- **Unused gate pads below the minimum m1 area.** The generator draws a gate pad at both ends of each
  device, and the first DRC run found 28 unconnected ones under 0.083 µm². Each is now widened in m1
  to 0.5 × 0.23 µm.

## Sampling switch layout

layout/bootstrap_switch.tcl draws the switch that both sides use: every device from Magic's generator
with its own guard ring, in two rows under the 24 × 24 µm boost capacitor, with the four thick-oxide
devices together in the upper row. The gate node runs on m1 only, vin enters on m2 from the left and
vout leaves on m2 at the right, away from the gate bar. The main switch has four fingers of 4 µm, and
cells/bootstrap_switch.spice carries the same nf and the extracted junction areas. The rings of Mpdn
and Mpcas, whose shared node is pulled below ground when sample falls (design review N5), are joined
to the outer ring.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vgs_ratio, schematic | 0.954 | 0.962 | 0.931 |
| vgs_ratio, extracted | 0.939 | 0.948 | 0.917 |
| ron_max_ohm, schematic | 58.7 | 58.3 | 58.3 |
| ron_max_ohm, extracted | 59.8 | 60.0 | 59.0 |

These come from `signoff run signoff/bootstrap_switch.toml` and the same benches with `--schematic`,
commit 61f8028. The wiring of the gate node (7.46 fF) and of the top plate (9.0 fF more to vss)
takes about 0.015 off the ratio, as Vgs ≈ vdd·Cb/(Cb + Cgate) predicts. The extraction also holds 2.7 fF from vin to
vout, which adds to the off switch's feedthrough, and 51.9 fF from the capacitor's m4 top plate to its
m3 bottom plate, likely counted twice beside the MIM device; without it the ff_hot deck gives 0.913
(scratch run).

- **Cells placed by their corner.** The generator puts a new cell's lower-left corner at the box, so
  the first build had every device shifted by half its size off its wires. Each cell is now moved
  onto its centre after it is generated.
- **First DRC run.** It found li short of the tap contacts at the guard ring's corners (li.5), m2
  notches between via pads on the bottom-plate bar (met2.2) and m3 notches on the top-plate via stack
  (met3.2). The ring now has 0.33 µm li, the bar is 0.37 µm wide and the stack's m3 0.4 µm.
- **Ron in the schematic's comment.** The comment beside Ms put Ron near 40 Ω at 1.75 V, where the
  bench gives 57.6 Ω (one finger) and 58.7 Ω (four fingers) at tt. It now says under 60 Ω.

## Comparator layout

layout/comparator.tcl draws the comparator as one cell, with the StrongARM input pair and its tail as
a leaf cell of its own (layout/comparator_latch_input.tcl, which the noise bench needs alone). Every
device comes from Magic's generator with its own guard ring; sources and drains leave downwards on m1
and gates upwards onto m2 tracks, and the two halves are mirror images about the vertical axis.

| region, from the bottom | matching |
|---|---|
| mirror row, six 4 µm units and two dummies | interdigitated and centred |
| loads as four 25 µm segments each, and the bias string | interleaved, each half the mirror of the other, a dummy at each end |
| input quad, two 4 µm units a side in two rows | common centroid, a dummy at every row end |
| latch input cell, regeneration and hold rows | mirrored about the axis |

Each load is four series segments in the schematic too, which puts the loads about 3% higher (gain
8.435 against 8.193 at tt, comparator_noise, schematic, hand-edited deck).

- **Via enclosures.** The first drawing failed DRC with 163 via.5a and 75 m2.5 errors in KLayout and
  1,320 via.5a errors in Magic: square 0.26 µm vias on 0.23 µm stubs leave 0.055 µm of metal where
  two adjacent edges need 0.085 µm. Every via1 and via2 now sits on 0.32 µm pads, tracks are 0.32 µm
  wide, and the li round each guard-ring tie covers the ring's corner.
- **Offset from the order of the tracks.** Putting clk_cmp between pre_p and pre_n moved the extracted
  systematic offset to −0.88, −0.75 and −1.03 mV (tt, ss_cold, ff_hot), and ff_hot failed the ±1 mV
  row. Every gate stub came up from below and ended at its own track, so reset_b's stubs crossed two
  more tracks than set_b's, 13.0 against 12.4 fF. Every stub now runs across its whole channel, the
  latch's gate channels are in mirrored order with a vdd track at each end, set_b and reset_b differ
  by 0.08 fF, and ff_hot gave −0.06 mV.
- **Decisions after a full-scale one at a crossing, extracted.** At ff_passives_high the extracted
  comparator with its bandwidth capacitor xcbw gave 8 errors and t_decide_ns = 31 at vcm_in 0.8 and
  1.0, where the schematic gave 0 (`signoff sim signoff/crossings.toml comparator_decision`). The
  wrong ones were the half-LSB decisions after a full-scale one of the other sign: the preamplifier's
  output recovered with a time constant of about 2.6 ns and was still on the full-scale side when the
  latch fired. Hand runs showed that the 2.23 fF between pre_p and pre_n alone decided it (removing it
  passed, 1.1 fF still failed), and moving the loads under the quad did not help. The drawn outputs'
  wiring now does the job of xcbw, so xcbw and its capacitor row are gone from schematic and layout,
  the latch input cell sits on the quad, and pre_p to pre_n is 0.62 fF. A first cut put pre_n beside
  the regeneration row's vss track and gave a systematic offset of +0.073 to +0.117 mV; one empty
  track between them gives −0.049 mV at each locked corner.

After the change (commit c6e97f7, extracted) ff_passives_high makes every decision (t_decide_ns
1.04), and the locked corners and the other crossings give 0 errors at every common mode. The noise
estimate rose from 0.190 to 0.262 mV rms at tt, and its worst, 0.327 mV rms at ff_hot_low, stays
under the 0.35 mV design target. Without its wiring the schematic has no bandwidth limit of its own
and gives 0.405 to 0.516 mV rms, under the specification's 0.6 mV. The latch's reset edge kicks the
preamplifier's outputs above vdd, to 2.17 V at ff_passives_high against 2.10 V with the capacitor.

### Offset under mismatch, extracted

`signoff sim signoff/frisar.toml comparator_offset --corner tt --samples 30` misses the ±15 mV row on
the extracted comparator, and it missed it before xcbw was removed too (same command with `--out` on
the layout and schematic of commit 1b17e84).

| netlist | sigma | mean − 3σ | mean + 3σ |
|---|---|---|---|
| extracted, commit c6e97f7 | 5.11 mV | −15.39 mV | +15.26 mV |
| extracted with xcbw, commit 1b17e84 | 4.61 mV | −15.87 mV | +11.80 mV |
| schematic with xcbw | 3.48 mV | −11.37 mV | +9.50 mV |
| schematic without xcbw, commit c6e97f7 | 4.17 mV | −13.21 mV | +11.82 mV |

Each netlist draws its devices apart, so the samples do not pair up, and with 30 samples a sigma is
known only to about ±13%. On the nominal extracted netlist at tt, 10% more width in one latch input
device moved the threshold by −0.36 mV without xcbw and −0.66 mV with it, and 10% more width in one
preamplifier input unit by +3.00 and +3.03 mV (hand runs of signoff's deck), so removing the
capacitor did not raise the offset's sensitivity. The miss is not yet explained.

## Front end on the drawn blocks

front_end's largest harmonic at −1 dBFS (front_end.sfdr_dbc, row limit 74 dBc) as each block was
drawn:

| netlists | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| every block a schematic | 80.08 | 82.62 | 77.84 | `signoff sim signoff/frisar.toml front_end --schematic`, commit b4274ab |
| CDAC, switch and comparator_input extracted, first level read first | 76.58 | 71.90 | 75.33 | same without `--schematic`, commit b4274ab |
| the same, one conversion before the first level read | 77.94 | 80.05 | 76.46 | same, commit 13d8bd2 |
| every drawn block extracted, the curve the model takes | 78.58 | 80.55 | 76.66 | model.front_end_sfdr_dbc, clean-clone CI run of commit 9ee4930 |

On the drawn blocks the third harmonic is still the largest, and the largest bow grew from 0.10 to
0.13 LSB on the schematics to 0.17 to 0.19 LSB. The worst of the model bench's 10 mismatch samples at
tt gave 74.06 dBc, which meets front_end_sfdr_mismatch by 0.06 dB.

- **The first level on the extracted switch.** With the switch and comparator_input drawn, ss_cold
  gave 71.9 dBc and a bow of 14.1 LSB. Level 0 was sampled right, then the held plates drifted by
  5 LSB in the next 30 ns: the first turn-off of the switch after the start. The bench now converts
  once at level 0's input before the first level it reads (80.05 dBc). The first conversion after
  power-up is a case of its own (Power-up reset).

## CI time

A clean clone of commit 8814629 took 58 min 11 s and 336 CPU minutes on 8 cores, two thirds of it in
26 front_end runs of about 8 CPU minutes each. The budget is 130 CPU minutes and 30 minutes of wall
time on 8 cores with the switch and comparator drawn, and 150 with every block and the core. The long
decks were made cheaper; no corner, sample, crossing or fault was dropped, and nothing is cached.

In the front_end deck at tt 81% of the accepted time points fell within 2.5 ns after a clock edge.
ngspice runs every deck with an XSPICE device at trtol 1; with trtol 7 the converter deck gave wrong codes, so
it keeps trtol 1.

- **front_end, solver settings alone.** At reltol 1e-4 the error followed the product of reltol and
  trtol, so settings alone could not reach 1 CPU minute within 0.02 LSB.
- **front_end, schedule.** The latch's decisions leave no charge on the held top plates, so the bench
  holds the clock pin at vdd through its 50 Ω and applies each level's code at once at bit 8's edge.
  With KLU and a 20 ns longest step the 33 levels took 56 CPU seconds at tt instead of 500, and no
  level moved by more than 0.0026 LSB against the reference deck (clock running, one bit a cycle).
- **Converter decks, schedule.** The first conversion after reset is never dithered, so the level runs
  convert it and drop it and keep every later one, each level's input stepping early in its sampling
  phase. The levels deck went from 65.35 to 34.35 µs and levels_cm from 17.35 to 10.35 µs.
- **Converter decks, solver settings.** Device bypass can freeze a latch near balance, and
  comparator_decision at the converter's reltol 2e-3 left 2 of 20 decisions unresolved at tt, so the
  converter decks run at reltol 1e-3 with KLU and no bypass (Solver settings against the reference).
- **Block decks.** A 5 ns longest step took dither from 41 to 27 s at tt with no plate moving in the
  sixth decimal, and comparator_offset's bisection went from 12 to 10 steps (39 µV between bounds).
- **Rows that read a run already made.** The locked corners' front_end_sfdr rows read the curve the
  model bench already ran (model.front_end_sfdr_dbc), so three front_end runs went. The crossings
  keep theirs.

| clean-clone `.ci/run` | CPU minutes | wall time on 8 cores | machine |
|---|---|---|---|
| commit 4e5880a | 136.9 | 22 min 48 s | alone |
| commit a01faf9 | 333.73 | 53 min 18 s | 2.0 GHz cores, converter decks two to four times slower (levels_cm 6.7 to 7.4 CPU minutes a run against 1.8 to 2.1) |
| commit 6c7944c | 168.27 | 27 min 26 s | 8 AMD EPYC cores |

All three were green. Most of the time is the converter decks (levels, levels_cm, power and
power_up), the model bench's runs and about 50 comparator_offset runs. A run of 4fd9957 failed
because levels_cm at ss_cold_high ran out of its 15 minutes of wall time with every configuration
side by side, so the converter benches now have 45 minutes. Levers not yet tried: a shorter tail
after the last level, a bisection with fewer transient steps, and converter time steps held short
only while the latch regenerates. ci_cpu_time and the aims a run stand in signoff/pending.

## Solver settings against the reference

`make sim-accuracy CORNER=C` (benches/accuracy/sim_accuracy.toml, outside signoff/, so CI never runs
it) holds the long benches' cheaper settings against reference settings on the same netlists, and
measure/solver_accuracy.py writes build/sim_accuracy_C.txt, whose last line is PASS or FAIL.

| comparison | bench run | reference run | held to |
|---|---|---|---|
| front_end | benches/front_end.sp (clock held, every code at bit 8's edge, reltol 1e-4, KLU, 20 ns longest step) | `scripts/gen_front_end.py --reference` (16 MHz clock, one bit a cycle, reltol 1e-4) | every level within 0.02 LSB |
| converter | the four levels of levels_cm, two codes each, at SOLVER | the same at reltol 1e-4 | identical codes |
| comparator_decision | benches/comparator_decision.sp | scripts/gen_comparator_decision.py: the converter's options, trtol 1, `tran 5n 2u` | errors = 0 in both |

- **Decisions with the converter's settings.** At commit 794884d (reltol 2e-3 with KLU) the comparator
  failed with 2 errors at tt and 12 at ss_cold, while front_end and the converter's codes passed. The
  input difference at the evaluation edge was the same +1.465 mV under both settings, so the error lay
  in the comparator's own transient. Scratch runs of signoff's deck showed that KLU makes no
  difference, that reltol 2e-3 is what fails, and that reltol 1e-3 or a 0.2 ns longest step brings
  every decision back at both corners. The converter decks now run at reltol 1e-3.

`make sim-accuracy-all` on commit 3ef5d3c (every drawn block extracted) then gave:

| figure | tt | ss_cold | ff_hot | ss_cold_high |
|---|---|---|---|---|
| front_end, largest difference (0.02 LSB) | +0.0104 LSB | +0.0135 LSB | +0.0056 LSB | **+0.0308 LSB** |
| front_end.sfdr_dbc, bench / reference | 78.36 / 77.93 | 80.25 / 80.46 | 76.52 / 76.76 | 78.82 / 77.35 |
| converter codes differing from the reference | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| comparator_decision at the converter's settings, errors | 0 | 0 | 0 | 0 |
| verdict | PASS | PASS | PASS | **FAIL** |

- **front_end at ss_cold_high.** The difference is an odd bow, +0.031 LSB at −270 LSB, zero at zero
  input and −0.030 at +270, the reference bending more. The reference deck with its clock held lay
  0.030 LSB from the reference, and the bench deck with its clock running 0.014 LSB, within the check,
  but at 7.3 CPU minutes instead of about 1 (scratch runs): at this crossing the latch's decisions
  leave about 0.03 LSB of charge on the top plates, which the bench does not see. Both decks give more
  than 74 dBc, and the miss stands in signoff/pending as sim_accuracy.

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
