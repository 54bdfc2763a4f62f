# frisar

frisar is a 10-bit, 1 MS/s fully differential SAR ADC in SKY130 for vibration-monitoring sensor chips.
The input is sampled on the top plates of a binary-weighted cap_mim_m3_1 array by two bootstrapped
switches, and the bottom plates use Vcm-based switching. One dither unit on each side is moved after
sampling to complementary taps of a 4-bit res_high_po ladder, coded by a 23-bit Galois LFSR, which adds
a rectangular dither of one LSB. A resistively loaded preamplifier drives a StrongARM latch. The SAR
control and the LFSR are synthesisable SystemVerilog, co-simulated with the transistors through
ngspice's d_cosim.

```
 vinp ─[bootstrap_switch]─┬─ top_p ──┬──────────────┐
                          │  cdac    │              │
 vinn ─[bootstrap_switch]─┴─ top_n ──┤         [comparator]── comp_out ──┐
                                     │  preamp + StrongARM + SR latch   │
   bottom plates ← [cdac_switches] ← up[8:0] dn[8:0] ─────────┐         │
   dither units  ← [dither_dac]    ← code[3:0] apply ─────────┤         │
   vcm           ← [dither_dac] (ladder tap 16)               │         │
 clk ─[clock_buffer]── clk_int, clk_cmp ──────────────── [frisar_logic] ┘
 dither_en, rst_n ─────────────────────────────────────────────┘ → dout[9:0], valid
```

## Results

Every figure below comes from `signoff run signoff/frisar.toml` and `signoff run
signoff/crossings.toml` in a clean clone (`.ci/run`), on the schematic: hand-written SPICE with
estimated wire loads, nothing drawn yet. The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-40 C, res and cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low). The worst corner is given.

| row | limit | worst | where | source |
|---|---|---|---|---|
| levels_typical, 16 levels against the end-point fit | ±2 LSB | 1.23 LSB | tt | schematic, logic in d_cosim |
| levels, same at every corner | ±2 LSB | 1.40 LSB | ss_cold | schematic, logic in d_cosim |
| comparator_noise, input-referred | 0.6 mV rms | 0.30 mV rms | ff_hot | schematic, .noise estimate |
| cdac_dnl_mid, sigma of 30 mismatch samples | 0.3 LSB | 0.035 LSB | tt | schematic (array not drawn) |
| logic_bench failures | 0 | 0 | RTL | Icarus, ideal front end |
| logic_reset, unknown outputs | 0 | 0 | RTL | Icarus |
| power, vdd and vref of the core | 400 µW with the logic | 87.3 µW | tt | schematic, logic power not included yet |
| model_agreement, sfdr, small_tone_spur, sndr | | not measured | | the model is not built |
| flow rows | | not measured | | the flow is not run |

We add rows of our own for the plan's block targets (signoff/frisar.toml):

| row | limit | worst | where |
|---|---|---|---|
| levels_common_mode, end and middle levels at 0.8 and 1.0 V common mode | ±2 LSB | 0.80 LSB | ss_cold, 1.0 V |
| comparator_noise_target at 0.8, 0.9 and 1.0 V | 0.35 mV rms | 0.30 mV rms | ff_hot, 0.8 V |
| comparator_errors, ±0.5 LSB and full-scale inputs | 0 | 0 | every corner |
| comparator_decision_time | 10 ns | 0.64 ns | ss_cold |
| dither_settling, plate against its tap 31 ns after apply | 1 mV | 0.71 mV | ss_cold |
| dither_return, plates at vss before sampling | 0.1 mV | 0.00007 mV | ff_hot |
| bottom_plate_return, referred to the top plates at the sampling instant | 0.05 LSB | 0.034 LSB | ss_cold |
| sampling_switch_resistance, 0.05 to 1.75 V | 100 Ω | 63 Ω | ff_hot |
| sampling_switch_drive, Vgs as a share of vdd | at least 0.9 | 0.92 | ff_hot |

signoff/crossings.toml runs the blocks' shortest benches and levels_common_mode's bench at 0.9 V at
four crossings of the specification's ranges: ss at 1.89 V and -40 C, ff at 1.71 V and 85 C, and each
process corner with the passives of the other side. All its rows are met. The worst are 0.73 LSB for
the levels (ff at 1.71 V), 0.32 mV rms of comparator noise and 69 Ω of switch resistance.

The comparator noise is an estimate from two .noise runs, because ngspice has no periodic noise
analysis. The core draws 61.1 µW from vdd and 26.2 µW from vref at tt (power bench, 8 conversions).
Rows that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI
prints.

## Set-up and tests

On a fresh machine with the sky130A PDK under $PDK_ROOT, ngspice 45 with d_cosim and Icarus, and
`signoff` on the PATH:

    make            # builds, then converts the 16 levels at tt and prints the codes and max_error_lsb
    make check      # tests, then signoff run on every configuration in signoff/

Both create a Python venv with numpy, scipy and pytest in build/venv. `make levels CORNER=ss_cold`
runs one corner. CI runs `.ci/run`, which installs make and python3-venv where they are missing, runs
`make check` and prints signoff/pending.

`signoff` is the project's sign-off tool and a requirement of the project. Its last line is its
verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is
SIGNOFF OPEN.

The levels bench takes 6.9 to 8.6 CPU minutes at one corner, more than the 6 minutes aimed at (see
doc/design_notes.md). `.ci/run` took 10 to 12 minutes of wall time on 8 cores.

## Files

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; frisar_core.spice is the parent with the wire loads; cdac.spice is generated by scripts/gen_cdac.py |
| rtl/ | frisar_logic, the SAR sequencer and the LFSR |
| benches/ | ngspice decks, the converter benches (Python around ngspice), the logic benches and the d_cosim include |
| measure/ | end-point fit and plate measurements, with tests in tests/ |
| signoff/ | frisar.toml, crossings.toml, the locked limits and the pending list |
| doc/ | design review and design notes |
