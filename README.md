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

The CDAC is drawn (layout/cdac.tcl, a Magic script) and every bench of the models configuration
simulates its extracted netlist. The other blocks are hand-written schematics with junction areas, and
the wiring between blocks is estimated in cells/frisar_core.spice.

No block has a feedback amplifier or a self-biased bias. The preamplifier's tail is a mirror set by a
resistor from vdd, so no stability or start-up row applies. A change that adds either adds its row.

## Results

Every figure below comes from one clean-clone run of `.ci/run` (`signoff run` on signoff/frisar.toml,
signoff/cdac.toml and signoff/crossings.toml). The CDAC is its extracted layout in every bench of
signoff/frisar.toml and signoff/crossings.toml, and every other block is its schematic. The locked corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.71 V, -40 C, res and cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low). The worst
corner is given.

| row | limit | worst | where | source |
|---|---|---|---|---|
| levels_typical, 16 levels against the end-point fit | ±2 LSB | 1.4 LSB | tt | extracted CDAC, other blocks schematic, logic in d_cosim |
| levels, same at every corner | ±2 LSB | 1.4 LSB | tt | same |
| comparator_noise, input-referred, through comparator_input | 0.6 mV rms | 0.31 mV rms | ff_hot | schematic, .noise estimate |
| cdac_dnl_mid, sigma of 30 mismatch samples | 0.3 LSB | 0.029 LSB | tt | extracted CDAC |
| logic_bench failures | 0 | 0 | RTL | Icarus, ideal front end |
| logic_reset, unknown outputs | 0 | 0 | RTL | Icarus |
| power, vdd and vref of the core | 400 µW with the logic | 88.0 µW | tt | extracted CDAC, other blocks schematic; logic power not included yet |
| model_agreement, sfdr, small_tone_spur, sndr, sfdr_mismatch, small_tone_spur_mismatch | | not measured | | the model is not built |
| flow rows | | not measured | | the flow is not run |

We add rows of our own for the plan's block targets (signoff/frisar.toml):

| row | limit | worst | where | source |
|---|---|---|---|---|
| front_end_sfdr, largest harmonic of a -1 dBFS sine through the sampled-charge curve | at least 74 dBc | 79.4 dBc | ff_hot | extracted CDAC, other blocks schematic |
| comparator_offset, mean ± 3 sigma of 30 mismatch samples | ±15 mV | -11.4 to +9.5 mV | tt | schematic |
| comparator_input_resistance, each gate over 0.05 to 1.75 V | 3 kΩ | 2.14 kΩ | ss_cold | schematic |
| levels_common_mode, end and middle levels at 0.8 and 1.0 V common mode | ±2 LSB | 0.80 LSB | tt, 0.8 and 1.0 V | extracted CDAC |
| comparator_noise_target at 0.8, 0.9 and 1.0 V | 0.35 mV rms | 0.31 mV rms | ff_hot, 0.8 V | schematic, .noise estimate |
| comparator_errors, ±0.5 LSB and full-scale inputs | 0 | 0 | every corner | schematic |
| comparator_decision_time | 10 ns | 0.64 ns | ss_cold | schematic |
| dither_settling, plate against its tap 31 ns after apply | 1 mV | 0.71 mV | ss_cold | schematic |
| dither_return, plates at vss before sampling | 0.1 mV | 0.00007 mV | ff_hot | schematic |
| bottom_plate_return, referred to the top plates at the sampling instant | 0.05 LSB | 0.014 LSB | ff_hot | extracted CDAC |
| sampling_switch_resistance, 0.05 to 1.75 V | 100 Ω | 63 Ω | ff_hot | schematic |
| sampling_switch_drive, Vgs as a share of vdd | at least 0.9 | 0.93 | ff_hot | schematic |

The front_end bench samples 33 DC levels through the real switches, applies each level's code and
reads the residue just before the last decision. On the extracted array its curve bows by 0.21, 0.18
and 0.44 LSB at tt, ss_cold and ff_hot, with the third harmonic the largest at -82.0, -89.5 and
-79.4 dBc. As first landed, the same bench gave -60.7 dBc at tt and -58.7 dBc at ff_hot on the
schematic. The 12-conversion mean codes of the whole converter (`make levels-mean`, schematic) now lie
within ±0.15 LSB of their best line at tt. doc/design_notes.md has the causes and the attempts.

signoff/crossings.toml runs the blocks' shortest benches, front_end and levels_common_mode's bench at
0.9 V at four crossings of the specification's ranges: ss at 1.89 V and -40 C, ff at 1.71 V and 85 C,
and each process corner with the passives of the other side. All its rows are met. The worst are
0.53 LSB for the levels, 79.3 dBc for front_end_sfdr (ss at 1.89 V and -40 C), 0.32 mV rms of
comparator noise and 68 Ω of switch resistance.

The comparator noise is an estimate from two .noise runs, because ngspice has no periodic noise
analysis. The core draws 59.2 µW from vdd and 28.8 µW from vref at tt (power bench, 8 conversions).
Rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI
prints.

## The drawn CDAC

![CDAC layout](doc/cdac_layout.png)

layout/cdac.tcl places the 1,024 units of cells/cdac.spice (2 × 2 µm cap_mim_m3_1 from Magic's
generator) in 32 rows of 32, with a ring of 132 dummy units whose plates both go to vss. Each bit's
units are placed in common centroid about the array's centre, and the dither units sit at the centre. The
top plates join on met4 combs above the array, and vss sheets shield them from the bottom-plate
trunks. The cell measures 161 × 139 µm.

| figure | value | run |
|---|---|---|
| DRC errors, LVS | 0, match | `signoff run signoff/cdac.toml` |
| cdac_dnl_nominal, signed mid-scale DNL without mismatch | -0.0034 LSB at tt, within ±0.05 LSB at every corner | same, extracted |
| MIM instances in the extracted netlist | 1,156: the 1,024 units, each on its own nets, and 132 dummies on vss | `signoff extract signoff/cdac.toml cdac` |
| unit capacitance | 9.25 fF (the kit's model at tt) plus 0.74 fF of its own wiring | same |
| top-plate parasitic to vss | 182 fF (top_p), 153 fF (top_n), 0.6 fF between them | same |
| bit moves over vref, with 25 fF of comparator load a side | 0.961 at tt (0.992 on the schematic) | cdac_dnl, extracted |
| extraction time | 2 s for `signoff extract`, 1.0 s in Magic alone | whole array |

## Set-up and tests

On a fresh machine with the sky130A PDK under $PDK_ROOT, ngspice 45 with d_cosim and Icarus, Magic,
Netgen, KLayout, and `signoff` on the PATH:

    make            # builds, then converts the 16 levels at tt and prints the codes and max_error_lsb
    make check      # tests, then signoff run on every configuration in signoff/, side by side

Both create a Python venv with numpy, scipy and pytest in build/venv, and `make build` draws the CDAC
into build/layout/cdac.gds. CI runs `.ci/run`, which installs make and python3-venv where they are
missing, runs `make check` and prints signoff/pending.

| target | what it does |
|---|---|
| `make levels CORNER=ss_cold` | the 16-level run at one corner |
| `make levels-mean CORNER=tt` | 12 conversions a level, mean codes and residuals in build/levels_mean_tt.txt (about 25 CPU minutes, not in CI) |
| `make layout` | the CDAC layout, from layout/cdac.tcl in Magic |
| `make render` | doc/cdac_layout.png from the layout, through KLayout's Python module |

`signoff` is the project's sign-off tool and a requirement of the project. Its last line is its
verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict of
signoff/frisar.toml is SIGNOFF OPEN. signoff/cdac.toml and signoff/crossings.toml end SIGNOFF PASS.

The three configurations run side by side. `.ci/run` took 23 and 24 minutes of wall time on 8 cores
in two clean-clone runs. The levels bench takes 11.7 to 12.6 CPU minutes a corner on the extracted
array, more than the 6 minutes aimed at (see doc/design_notes.md and signoff/pending).

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; frisar_core.spice is the parent with the estimated wiring between blocks; cdac.spice is generated by scripts/gen_cdac.py |
| layout/ | cdac.tcl, the Magic script that draws the CDAC |
| rtl/ | frisar_logic, the SAR sequencer and the LFSR |
| benches/ | ngspice decks, the converter benches (Python around ngspice), the logic benches and the d_cosim include; front_end.sp is generated by scripts/gen_front_end.py |
| measure/ | end-point fit, plate and front-end curve measurements, with tests in tests/ |
| signoff/ | frisar.toml, cdac.toml, crossings.toml, the locked limits and the pending list |
| tests/cases/ | the planted faults and the logic's test patches |
| doc/ | design review, design notes and the layout picture |
