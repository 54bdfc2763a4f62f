# frisar

frisar is a 10-bit, 1 MS/s fully differential SAR ADC in SKY130 for vibration-monitoring sensor chips.
The input is sampled on the top plates of a binary-weighted cap_mim_m3_1 array by two bootstrapped
switches, and the bottom plates use Vcm-based switching. One dither unit on each side is moved after
sampling to complementary taps of a 4-bit res_high_po ladder, coded by a 23-bit Galois LFSR, which adds
a rectangular dither of one LSB. A resistively loaded preamplifier drives a StrongARM latch. While the
array samples, comparator_input holds the preamplifier's gates at vcm with its transmission gates
open, and it joins them to the top plates one cycle after the sampling instant, so the charge on the
preamplifier's inputs does not depend on the input. The SAR control and the LFSR are synthesisable
SystemVerilog, co-simulated with the transistors through ngspice's d_cosim.

```
 vinp ─[bootstrap_switch]─┬─ top_p ──┬──[comparator_input]─┐
                          │  cdac    │   (vcm while sampling)
 vinn ─[bootstrap_switch]─┴─ top_n ──┴──[comparator_input]─┴─[comparator]── comp_out ──┐
                                                    preamp + StrongARM + SR latch     │
   bottom plates ← [cdac_switches] ← up[8:0] dn[8:0] ─────────┐                       │
   dither units  ← [dither_dac]    ← code[3:0] apply ─────────┤                       │
   vcm           ← [dither_dac] (ladder tap 16)               │                       │
 clk ─[clock_buffer]── clk_int, clk_cmp ──────────────── [frisar_logic] ──────────────┘
 dither_en, rst_n ─────────────────────────────────────────────┘ → dout[9:0], valid
```

Four blocks are drawn, each by a Magic script in layout/: the CDAC, the sampling switch, comparator_input
and the comparator, which holds its latch input pair as a leaf of its own. Every bench of the models
configuration simulates their extracted netlists. cdac_switches, dither_dac and clock_buffer are still
hand-written schematics with junction areas, and the wiring between blocks is estimated in
cells/frisar_core.spice.

No block has a feedback amplifier or a self-biased bias. The preamplifier's tail is a mirror set by a
resistor from vdd, so no stability or start-up row applies. A change that adds either adds its row.

## Results

The datasheet (doc/datasheet.md) gives every figure at every corner, the main curves and the power
breakdown. Every figure below comes from the clean-clone `.ci/run` of commit a01faf9 on 2026-12-24,
which ran `signoff run` on every configuration in signoff/. bootstrap_switch, cdac, comparator,
comparator_input and crossings ended SIGNOFF PASS. frisar ended SIGNOFF OPEN, because the comparator's
offset under mismatch misses its row on the extracted comparator (below, and in signoff/pending).
The drawn blocks are their extracted layouts in every bench, and cdac_switches, dither_dac and
clock_buffer are schematics. The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res
and cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low). The front-end and converter benches
drive the input through 50 Ω a side, so every figure is for that source; a larger source resistance
raises the front end's third harmonic. The worst corner is given.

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

The table is the datasheet's, made by scripts/results_table.py from that run's spec/values.csv and
report.json.

The model rows come from the real-number model (model/frisar_model.sv) around the unchanged
frisar_logic. At each corner and mismatch sample the model bench first runs the front_end, cdac_dnl,
dither, comparator_offset and comparator_noise decks of that corner or sample, and the model takes
their curve, weights, dither plate voltages, offset and noise. The comparator noise is an estimate from
two .noise runs, because ngspice has no periodic noise analysis.

Rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI
prints.

## Drawn blocks

Each drawn block has a configuration of kind analog in signoff/ (DRC in KLayout and Magic, LVS in
Netgen, extraction with capacitance only) with one row on the block alone, at the three locked
corners. Each ends SIGNOFF PASS. The figures below come from those configurations in the clean-clone
run of commit a01faf9, and the notes under them from `signoff extract` on the same layouts. Area and wiring are signoff's CELL.area_um2 and CELL.wiring_fF.

| block | area (µm²) | wiring (fF) | row on the block alone, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| cdac | 22,377 (161 × 139 µm) | 3,605 | cdac_dnl_nominal, signed mid-scale DNL (±0.05 LSB) | −0.0034 LSB | −0.0028 LSB | −0.0041 LSB |
| bootstrap_switch | 1,191 | 112.0 | sampling_switch_drive, Vgs over vdd (≥ 0.9) | 0.939 | 0.948 | 0.917 |
| comparator_input | 1,168 | 148.0 | comparator_input_resistance (≤ 3,000 Ω) | 962 Ω | 2,143 Ω | 719 Ω |
| comparator | 2,445 | 191.1 | comparator_offset_systematic, no mismatch (±1 mV) | −0.039 mV | −0.059 mV | −0.039 mV |
| comparator_latch_input | 72.6 | 9.2 | (inside the comparator; listed for the noise bench) | | | |

### CDAC

![CDAC layout](doc/cdac_layout.png)

layout/cdac.tcl places the 1,024 units of cells/cdac.spice (2 × 2 µm cap_mim_m3_1 from Magic's
generator) in 32 rows of 32, with a ring of 132 dummy units whose plates both go to vss. Each bit's
units are placed in common centroid about the array's centre, and the dither units sit at the centre. The
top plates join on met4 combs above the array, and vss sheets shield them from the bottom-plate
trunks.

| figure | value | run |
|---|---|---|
| MIM instances in the extracted netlist | 1,156: the 1,024 units, each on its own nets, and 132 dummies on vss | `signoff extract signoff/cdac.toml cdac` |
| unit capacitance | 9.25 fF (the kit's model at tt) plus 0.74 fF of its own wiring | same |
| top-plate parasitic to vss | 182 fF (top_p), 153 fF (top_n), 0.6 fF between them | same |
| bit moves over vref, with 25 fF of comparator load a side | 0.961 at tt (0.992 on the schematic) | cdac_dnl, extracted |

### Sampling switch

![Sampling switch layout](doc/bootstrap_switch_layout.png)

layout/bootstrap_switch.tcl draws one switch that both sides use, in two rows under its 24 × 24 µm boost
capacitor, inside a p+ guard ring tied to vss. vin enters on the left edge and the top-plate side leaves
on the right. The gate node runs on m1 only, as one bar over the lower row, and carries 2.18 fF of
wiring to vss and 7.46 fF in all. The extraction lowers the held Vgs from 0.954 to 0.939 of vdd at tt
(0.931 to 0.917 at ff_hot).

### comparator_input

![comparator_input layout](doc/comparator_input_layout.png)

The two transmission gates and the two reset switches are mirror images about the comparator's axis,
with the shared logic on the axis and vss shields between the logic and each switch column. The top
plates see 1.564 fF to vss on either side, and the two sides differ by less than 0.0001 fF.

### Comparator

![Comparator layout](doc/comparator_layout.png)

The comparator is one cell, with comparator_latch_input placed inside it as a subcell. The
preamplifier's input pair is a common-centroid quad with dummies, the mirror units are interdigitated,
the load resistors are interleaved with a dummy at each end, and the StrongARM pairs and the hold latch
are mirrored about one axis. The drawn outputs' wiring (about 11.5 fF a side) limits the preamplifier's
noise bandwidth, so the schematic's bandwidth capacitor is gone. pre_p, pre_n, drain_p, drain_n, set_b
and reset_b are labelled for the benches that probe them.

## Set-up and tests

On a fresh machine with the sky130A PDK under $PDK_ROOT, ngspice 45 with d_cosim and Icarus, Verilator 5,
Magic, Netgen, KLayout, the OpenROAD flow scripts under $FLOW_HOME with openroad, Yosys (read_slang built
in) and OpenSTA (`sta`), and `signoff` on the PATH:

    make            # builds, then converts the 16 levels at tt and prints the codes and max_error_lsb
    make check      # tests, then signoff run on every configuration in signoff/, side by side

Both create a Python venv with numpy, scipy, matplotlib and pytest in build/venv. `make build` also
compiles the d_cosim image of the logic, builds the model, draws the CDAC into build/layout/cdac.gds and
runs the logic through the stock OpenROAD flow into build/flow (about 2 CPU minutes). CI runs
`.ci/run`, which installs make and python3-venv where they are missing, checks for the other tools,
runs `make check` and prints signoff/pending.

The model is compiled with Verilator (one thread, -O2), because its long records are 64 × 16384
conversions of 16 clocks on two channels. One such run takes about 10 s. Icarus stays the simulator of
the logic's own benches and of d_cosim.

| target | what it does |
|---|---|
| `make levels CORNER=ss_cold` | the 16-level run at one corner, with the model's codes beside the transistors' |
| `make levels-mean CORNER=tt` | 12 conversions a level, mean codes of the transistors and the model in build/ (about 35 CPU minutes, not in CI) |
| `make model-check` | the same at tt and ff_hot side by side, and the largest difference of the mean codes |
| `make sim-accuracy CORNER=tt` | front_end, a short converter run and comparator_decision with the benches' solver settings and with the reference settings, compared in build/sim_accuracy_CORNER.txt, which ends PASS or FAIL (`make sim-accuracy-all` runs tt, ss_cold, ff_hot and ss_cold_high, two runs at a time, about 25 CPU minutes a corner, not in CI) |
| `make spectra CORNER=tt` | dither-on and dither-off spectra at -1 and -40 dBFS, a code-density run and the front-end curve, as PNGs in doc/ |
| `make full-scale` | the input at which the first code clips at each locked corner, from the model's front-end curve, and the model's SFDR 0.2 dB below it, in build/full_scale.txt (not in CI) |
| `make cross-spectra CORNER=tt` | the two channels' cross-spectrum against their auto-spectra over 1 to 64 records, as a PNG in doc/ |
| `make model` | the Verilator build of the model |
| `make flow` | frisar_logic through the stock OpenROAD flow, then OpenSTA at the slow and fast corners |
| `make layout` | every drawn block, from its script in layout/ in Magic |
| `make render` | doc/CELL_layout.png for every drawn block, through KLayout's Python module |

The PNGs in doc/ are made by these targets and committed. Each names its run in its title.

`signoff` is the project's sign-off tool and a requirement of the project. Its last line is its
verdict, and only SIGNOFF PASS is signed off. Every configuration but frisar ends SIGNOFF PASS, and
frisar ends SIGNOFF OPEN on the one row in signoff/pending that signoff judges
(frisar:spec:comparator_offset). The other rows there are the project's own aims, whose keys signoff
does not judge; CI prints them all.

The configurations run side by side, and .ci/run prints its own wall time and CPU minutes (the user
and system time of `make check` and every child). The clean-clone `.ci/run` of commit a01faf9 took
53 min 18 s of wall time and 333.7 CPU minutes on 8 cores of 2.0 GHz. The clean-clone run of commit
4e5880a had taken 22 min 48 s and 136.9 CPU minutes on another machine, where levels_cm took 1.8 to 2.1
CPU minutes a run at the locked corners against 6.7 to 7.4 here, and power 2.2 to 2.4 against 5.0 to
7.6. The budget of 130 CPU minutes and 30 minutes is missed and
stands in signoff/pending as ci_cpu_time.

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; frisar_core.spice is the parent with the estimated wiring between blocks; cdac.spice is generated by scripts/gen_cdac.py |
| layout/ | one Magic script a drawn block: cdac, bootstrap_switch, comparator_input, comparator and comparator_latch_input |
| rtl/ | frisar_logic, the SAR sequencer and the LFSR |
| model/ | the real-number model, its testbench and model/run.py, which runs it |
| flow/ | the OpenROAD flow's configuration, SDC and script, and the corner timing of OpenSTA |
| benches/ | ngspice decks, the converter, power-up, model, power and flow benches (Python around the tools), the logic benches and the d_cosim include; front_end.sp is generated by scripts/gen_front_end.py; accuracy/ holds the configuration and converter bench of `make sim-accuracy` |
| measure/ | end-point fit and first code after reset, plate, front-end, parameter, spectrum, linearity, flow-report, logic-power and solver-accuracy measurements, with tests in tests/ |
| scripts/ | generators, the plots of doc/ (plot_spectra.py) and the datasheet's results table (results_table.py) |
| signoff/ | frisar.toml (models), crossings.toml, one analog configuration a drawn block, the locked limits and the pending list |
| tests/cases/ | the planted faults, the test patches and the test inputs |
| doc/ | datasheet, design review, design notes and the plots |
