# frisar datasheet

frisar is a 10-bit, 1 MS/s fully differential SAR ADC in SKY130 for vibration-monitoring sensor chips.
Its main figure is the spurious-free dynamic range of an averaged spectrum, because these chips average
power spectra over long records to find small bearing and gear tones below the carrier. A one-LSB
rectangular dither, coded by a 23-bit Galois LFSR and applied through one dither unit on each side of
the array, makes the quantization error independent of the input, so averaging leaves a flat floor
instead of harmonics.

The IP is the analog core frisar_core (cells/frisar_core.spice) and the logic frisar_logic
(rtl/frisar_logic.sv). The input is sampled on the top plates of a binary-weighted cap_mim_m3_1 array
by two bootstrapped switches, the bottom plates use Vcm-based switching, and a resistively loaded
preamplifier drives a StrongARM latch. The CDAC, the sampling switches, comparator_input and the
comparator are drawn and simulated extracted. cdac_switches, dither_dac and clock_buffer are
schematics.

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode 0.8 to 1.0 V, full scale ±vref differential (each side 0.05 to 1.75 V), driven through 50 Ω a side. Every figure is for that source, and a larger source resistance raises the front end's third harmonic. |
| vref | analog in | 1.5 V reference, about 19 µA mean at 1 MS/s (tt, power bench of CI run a01faf9, transistors) |
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 16 MHz, 50% duty, 16 clocks a conversion |
| rst_n | in | asynchronous assert, synchronous release; hold low until vdd and vref are up |
| dither_en | in | dither on when high; asynchronous, synchronised and taken at the start of a conversion |
| dout[9:0] | out | offset binary, mid-scale between 511 and 512 |
| valid | out | high for the clock after each new code |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.71 | 1.8 | 1.89 | V |
| vref | | 1.5 | | V |
| temperature | −40 | 27 | 85 | °C |
| input common mode | 0.8 | 0.9 | 1.0 | V |
| input source resistance, each side | | 50 | | Ω |
| clock | | 16 | | MHz |
| conversion rate | | 1 | | MS/s |

The locked sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, −40 C, resistors and capacitors
high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

### Full scale

The array's top plates carry parasitic capacitance, so the converter's gain is a few percent above
that of ±vref over 1,024 codes, and the codes clip a little before ±vref. Gain error stands as built.
`make full-scale` (model, commit 3ef5d3c, drawn blocks extracted) takes each corner's front-end curve
and finds the input at which the first code clips, then converts 16 records of 4096 points 0.2 dB
below it.

| corner | first code clips at | SFDR 0.2 dB below it |
|---|---|---|
| tt | −0.344 dBFS of ±vref | 76.6 dBc |
| ss_cold | −0.294 dBFS | 77.5 dBc |
| ff_hot | −0.407 dBFS | 75.2 dBc |

The third harmonic of the front end is the largest spur there, as at −1 dBFS.

## Conversion timing

Every flip-flop takes the rising edge of clk. The comparator evaluates while clk is low and the array
settles in the high half (31 ns).

| cycle | action |
|---|---|
| reset | sample low, so the sampling switches' boost capacitors charge; bottom plates at vcm, dither units at vss |
| 15, 0 to 3 | sample high for 312 ns, bottom plates at vcm, dither units at vss; the LFSR advances four shifts at edge 0 |
| 4 | sample falls at edge 4, the sampling instant |
| 5 | apply rises when dither is on; the MSB is decided while clk is low |
| 6 to 14 | bits 8 down to 0 switch at the cycle's rising edge and the next bit is decided |
| 15 | the last decision is registered, dout updates, the array returns to vcm |

valid is high in cycle 0 of the next conversion. Reset leaves the sequencer in cycle 15 with sample
low. The first conversion after reset starts at the third rising edge of clk after rst_n rises (edge
0) and samples for 250 ns. It is not dithered, and its code is valid.

## Results

The table holds every row of signoff/frisar.toml at the three locked corners, from the clean-clone
CI run of commit a01faf9 on 2026-12-24. A row under mismatch shows its samples' range and its judged
statistic. The "source" column says whether a figure comes from the model, the transistors (the
drawn blocks extracted, cdac_switches, dither_dac and clock_buffer as schematics) or the routed
logic. The table is made by scripts/results_table.py from that run's spec/values.csv and report.json.

| row | limit | least | at tt | greatest | unit | source |
|---|---|---|---|---|---|---|
| levels_typical | ≤ 2 | 0.933 | 0.933 | 0.933 | LSB | transistors, drawn blocks extracted, logic in d_cosim |
| levels | ≤ 2 | 0.6 | 0.933 | 1 | LSB | transistors, drawn blocks extracted, logic in d_cosim |
| model_agreement | ≤ 1 | 1 | 1 | 1 | LSB | transistors, drawn blocks extracted, logic in d_cosim |
| comparator_noise | ≤ 0.6 | 0.2205 | 0.2625 | 0.3074 | mV rms | extracted comparator, .noise estimate |
| cdac_dnl_mid | ≤ 0.3 | 0.0286 | sigma 0.0286 | 0.0286 | LSB | extracted CDAC, 30 samples |
| sfdr | ≥ 68 | 75.94 | 78.03 | 79.85 | dBc | model, parameters from block runs (drawn blocks extracted) |
| small_tone_spur | ≤ -80 | -88.75 | -88.75 | -87.85 | dBFS | model, parameters from block runs (drawn blocks extracted) |
| sndr | ≥ 55 | 57.97 | 58.03 | 58.03 | dB | model, parameters from block runs (drawn blocks extracted) |
| sfdr_mismatch | ≥ 68 | 74 |  | 83.99 | dBc | model, parameters from block runs (drawn blocks extracted), 10 samples |
| small_tone_spur_mismatch | ≤ -80 | -89.06 |  | -82.72 | dBFS | model, parameters from block runs (drawn blocks extracted), 10 samples |
| sfdr_stretch (stretch) | ≥ 75 | 75.94 | 78.03 | 79.85 | dBc | model, parameters from block runs (drawn blocks extracted) |
| small_tone_spur_stretch (stretch) | ≤ -90 | -95.92 | -95.89 | -95.86 | dBFS | model, parameters from block runs (drawn blocks extracted) |
| power | ≤ 400 | 179.7 | 179.7 | 179.7 | uW | transistors and routed logic (OpenSTA) |
| logic_bench | ≤ 0 | 0 | 0 | 0 |  | RTL in Icarus |
| logic_reset | ≤ 0 | 0 | 0 | 0 |  | RTL in Icarus |
| flow_violations | ≤ 0 | 0 | 0 | 0 |  | routed logic, OpenSTA |
| flow_setup_slack | ≥ 0 | 1.433 | 1.433 | 1.433 | ns | routed logic, OpenSTA |
| flow_hold_slack | ≥ 0 | 0.1298 | 0.1298 | 0.1298 | ns | routed logic, OpenSTA |
| levels_common_mode | ≤ 2 | 0.5 |  | 0.733 | LSB | transistors, drawn blocks extracted, logic in d_cosim |
| power_up_first_code | ≥ -2 and ≤ 2 | 0 | 0.5 | 1 | LSB | transistors, drawn blocks extracted, logic in d_cosim through cell buffers |
| cross_spectrum_drop | ≥ 7.5 and ≤ 9.5 | 8.61 | 8.62 | 8.63 | dB | model, parameters from block runs (drawn blocks extracted) |
| front_end_sfdr | ≥ 74 | 76.66 | 78.58 | 80.55 | dBc | model, parameters from block runs (drawn blocks extracted) |
| front_end_sfdr_mismatch | ≥ 74 | 74.06 |  | 82.3 | dBc | model, parameters from block runs (drawn blocks extracted), 10 samples |
| comparator_input_resistance | ≤ 3000 | 719.4 | 962.5 | 2143 | ohm | extracted comparator_input |
| comparator_noise_common_mode | ≤ 0.6 | 0.2167 |  | 0.3087 | mV rms | extracted comparator, .noise estimate |
| comparator_noise_target | ≤ 0.35 | 0.2167 |  | 0.3087 | mV rms | extracted comparator, .noise estimate |
| comparator_errors | ≤ 0 | 0 |  | 0 |  | extracted comparator |
| comparator_decision_time | ≤ 10 | 1.04 |  | 1.84 | ns | extracted comparator |
| comparator_offset | ≥ -15 and ≤ 15 | -15.39 | 3sigma -15.39 | 15.26 | mV | extracted comparator, 30 samples |
| dither_settling | ≤ 1 | 0.6015 | 0.6501 | 0.7071 | mV | schematic |
| dither_return | ≤ 0.1 | 2.43e-05 | 2.443e-05 | 0.000105 | mV | schematic |
| bottom_plate_return | ≤ 0.05 | 0.0054 | 0.0054 | 0.032 | LSB | transistors, drawn blocks extracted, logic in d_cosim |
| sampling_switch_resistance | ≤ 100 | 59.03 | 59.82 | 60 | ohm | extracted switch |
| sampling_switch_drive | ≥ 0.9 | 0.9172 | 0.939 | 0.9479 |  | extracted switch |

One row is not met. comparator_offset (mean ± 3 sigma of 30 mismatch samples at tt) spans −15.39 to
+15.26 mV on the extracted comparator against ±15 mV, while the schematic gave −13.21 to +11.82 mV.
It stands in signoff/pending until its cause is found. The systematic offset of the drawn comparator
is under 0.06 mV at every corner.

The same run's crossings (signoff/crossings.toml: ss_cold_high, ff_hot_low, ss_passives_low and
ff_passives_high) gave:

| row | limit | least | at tt | greatest | unit | source |
|---|---|---|---|---|---|---|
| levels_crossing | ≤ 2 | 0 |  | 0.5 | LSB | transistors, drawn blocks extracted, logic in d_cosim |
| front_end_sfdr | ≥ 74 | 77.66 |  | 79.16 | dBc | drawn blocks extracted |
| comparator_input_resistance | ≤ 3000 | 719.4 |  | 2143 | ohm | extracted comparator_input |
| comparator_noise | ≤ 0.35 | 0.2 |  | 0.3267 | mV rms | extracted comparator, .noise estimate |
| comparator_errors | ≤ 0 | 0 |  | 0 |  | extracted comparator |
| comparator_decision_time | ≤ 10 | 1.04 |  | 1.84 | ns | extracted comparator |
| dither_settling | ≤ 1 | 0.6097 |  | 0.7055 | mV | schematic |
| dither_return | ≤ 0.1 | 2.326e-05 |  | 0.0001114 | mV | schematic |
| sampling_switch_resistance | ≤ 100 | 51.56 |  | 66.17 | ohm | extracted switch |
| sampling_switch_drive | ≥ 0.9 | 0.9188 |  | 0.9479 |  | extracted switch |

The comparator noise is an estimate from two .noise runs, because ngspice has no periodic noise
analysis. The model's own noise takes that estimate. The model's SNDR therefore holds the comparator's
noise only as far as the .noise estimate holds it.

## Averaged spectra

![Averaged spectra with dither on and off](spectra_tt.png)

`make spectra CORNER=tt` on commit 4724eb1 (model, parameters from the block runs at tt) gives 16
averaged records of 4096 points at −1 and −40 dBFS, with dither on and off.

| tone | dither | SFDR (dBc) | largest spur (dBFS) | SNDR (dB) |
|---|---|---|---|---|
| −1 dBFS | on | 76.8 | −77.5 | 58.0 |
| −1 dBFS | off | 78.5 | −79.2 | 60.9 |
| −40 dBFS | on | 48.9 | −88.6 | 18.9 |
| −40 dBFS | off | 32.2 | −71.8 | 22.0 |

With dither off, the −40 dBFS tone leaves a comb of quantization harmonics, the largest at −71.8
dBFS. With dither on they fall into the floor, and the largest bin is −88.6 dBFS. At −1 dBFS the
third harmonic of the front end's bow is the largest spur either way.

The dither is meant for averaged spectra over thousands of conversions, which see the whole
distribution of its 16 levels. A user who averages a few tens of conversions of a DC input does not
get steps of 1/16 LSB, because 16 consecutive LFSR codes hold only 6 to 12 of the 16 values.

## Second channel

![Cross-spectrum of two channels](cross_spectra_tt.png)

Two model channels convert one input, the second with its LFSR started at SECOND_CHANNEL_SEED
(23'h211080), 2^20 conversions from the first. `make cross-spectra CORNER=tt` on commit 4724eb1 averages their
cross-spectrum over 1 to 64 records of 16384 points at −40 dBFS. The cross floor falls 8.61 dB
from 1 to 64 records, as two uncorrelated channels should (8.5 dB for the mean magnitude), while each
channel's auto-spectrum floor stays where it is. A second channel started half a period of
conversions away shares two of the four code bits, and its cross floor falls only 6.5 dB
(tests/test_model.py).

## Linearity

![INL and DNL of the model](linearity_tt.png)

A code-density run of the model at tt (`make spectra` on commit 4724eb1, 2^20 conversions of a sine at
+0.2 dBFS, dither and noise on) gives a largest DNL of 0.070 LSB and a largest INL of 0.288 LSB, with no missing code. The INL is the front end's bow with the array's own errors on top.

![Front-end curve](front_end_tt.png)

The front-end curve is the sampled value of 33 DC levels against the line through its end points, as
the model takes it (blue) and as the front_end bench prints it (orange). The bench scales its
residue by vref/512 instead of the array's own LSB.

## Model against the transistors

With its noise off, the model converts the levels bench's conversions on the same dither codes, and
the levels bench prints the largest code difference (row model_agreement). Single codes cannot show
a bow under one LSB, so `make model-check` also compares the mean codes of 12 conversions a level
at tt and ff_hot (transistors with the extracted CDAC, and the model from its own block runs), which
must agree within ±0.15 LSB.

| corner | largest mean-code difference | limit | result |
|---|---|---|---|
| tt | 0.083 LSB | ±0.15 LSB | met |
| ff_hot | 0.167 LSB | ±0.15 LSB | missed |

These come from `make model-check` on commit 4724eb1, the front end and model as in the CI run
(transistors with the extracted CDAC and schematic blocks, against the model). The per-level
differences (transistors less model) are −0.083 LSB at −15/16 of full scale at tt, and +0.083 and
+0.167 LSB at +11/16 and +15/16 at ff_hot; the other levels agree exactly. One differing code in
twelve moves a level by 0.083 LSB. Three attempts, from 0.917/0.417 LSB (tt/ff_hot) to 0.083/0.250
and then 0.083/0.167 LSB, are in doc/design_notes.md; the last found that front_end at ngspice's
default reltol carried a 0.04% gain error in the sampled charge at ff_hot.

## Power

Power at tt and 1 MS/s, from the power bench of the CI run (eight conversions, the core on
transistors with the extracted CDAC, the logic's power from OpenSTA on the routed netlist with the
activity of the same conversions).

| part | power (µW) |
|---|---|
| core, vdd (preamplifier, latch, switches, buffers) | 61.2 |
| core, vref (dither ladder of 15.0 µA and reference charge) | 28.8 |
| logic, flip-flops | 51.2 |
| logic, clock tree | 25.3 |
| logic, combinational | 13.2 |
| total | 179.7, against 400 |

The logic's 74 flip-flops take about 43 fJ each a clock.

## Layout

Four blocks are drawn in Magic, each by one script in layout/, and each has no DRC error and matches
its schematic in its own configuration (`signoff run signoff/CELL.toml`). The README gives each
block's area, wiring and row on the block alone.

| CDAC | sampling switch | comparator_input | comparator |
|---|---|---|---|
| ![CDAC](cdac_layout.png) | ![switch](bootstrap_switch_layout.png) | ![comparator_input](comparator_input_layout.png) | ![comparator](comparator_layout.png) |

- The CDAC holds 32 rows of 32 units of 2 × 2 µm cap_mim_m3_1 in common centroid, with a dummy ring,
  in 161 × 139 µm.
- The sampling switch sits in a p+ guard ring tied to vss, with its gate node on m1 only (2.18 fF of
  wiring to vss).
- comparator_input's two halves are mirror images about the comparator's axis.
- The comparator's input quad is in common centroid, and its two halves are mirror images.

The other blocks are schematics, and the logic is routed by the stock OpenROAD flow (`make flow`,
sky130hd at 16 MHz): 0 route violations, worst setup slack 1.433 ns (slow) and worst hold slack
0.130 ns (fast), both with a 5% derate, 74 flip-flops in 3,638 µm² of cells.

## Not met

Every row of the specification is met at every corner in the CI run of commit a01faf9. One of our
own rows and several of our own aims are not, and all stand in signoff/pending:

- comparator_offset under mismatch on the extracted comparator, −15.39 to +15.26 mV against ±15 mV
  (first attempt; the cause is not yet found).
- The model's mean codes miss the transistors' by 0.167 LSB at ff_hot against ±0.15 LSB (above),
  after three attempts. This was measured before the blocks were drawn.
- CI time: 333.7 CPU minutes and 53 min 18 s of wall time on 2.0 GHz cores (clean-clone run of
  commit a01faf9), and 136.9 CPU minutes and 22 min 48 s in the run of commit 4e5880a, against a
  budget of 130 CPU minutes and 30 minutes. The aims a run are missed as well, for the levels bench
  (9.6 to 10.0 CPU minutes a corner in the run of 4e5880a against 4.5), levels_cm (1.8 to 3.2 against
  1.5) and front_end (1.02 to 1.06 against 1).
- `make sim-accuracy-all`: front_end's cheaper deck lies 0.031 LSB from the reference at ss_cold_high
  against 0.02.
