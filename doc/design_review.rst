Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the requirements and
the plan. A second reading of the plan added three cases (S1 to S3). Each finding below names the case
that fails, its severity, what we changed, and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Top-plate loads outside the array (off sampling switch, preamplifier input, wiring) raise the
       converter's gain by Cp/Ctot, so a model with array weights alone misses the end codes by 1.5 to
       3.5 LSB and fails model agreement.
     - high
     - The model takes the front end's gain from a block run at each corner, with the switches, the
       comparator input and the wire loads on the top plates.
     - row model_agreement. The model takes the whole 33-point front_end curve of its corner, which
       holds this gain, and the levels bench compares it with every transistor code.
   * - R2
     - A coupling budget of 0.1 LSB a bit lets the signed mid-scale width reach -0.9 LSB, so the -40 dBFS
       spur reaches -64 dBFS. The DNL sigma row cannot see a systematic error.
     - high
     - Signed sum of bit errors within ±0.05 LSB, each small bit within 0.03 LSB, top plates shielded,
       every crossing line counted.
     - signoff/cdac.toml (row cdac_dnl_nominal on the extracted array) and the rows sfdr and
       small_tone_spur, whose model takes the extracted array's weights.
   * - R3
     - A register that shifts once a conversion reuses three of four code bits, so the dither is a
       filtered white sequence and the floor rises 2 to 3 dB near DC.
     - medium
     - The LFSR shifts four times in one clock each conversion and the code takes four adjacent bits.
     - tests/test_logic_lfsr.py checks the RTL's codes against a reference model. The model bench prints
       floor_ripple_db over the 64 x 16384 records at -40 dBFS.
   * - R4
     - At ss_cold the dither trees could not reach taps above vcm within 31 ns, and the vcm switches
       had almost no overdrive.
     - medium
     - Dither units rest at vss and take taps k and 15 - k (at most 0.70 V) through NMOS trees. The vcm
       switches are nfet_01v8_lvt.
     - dither bench at every corner (rows dither_settling and dither_return), levels at every corner.
   * - R5
     - With the comparator at its 0.6 mV limit the SNDR margin is 2 dB and can never reach 3 dB.
     - medium
     - Comparator target 0.35 mV at every corner; the margin is a property of the specification.
     - rows comparator_noise and comparator_noise_target.
   * - R6
     - The CI budget left out the power bench, the fault reruns and the mismatch run.
     - medium
     - The power bench takes vdd and vref power from a short transient with the logic in d_cosim, and
       the logic's power from OpenSTA on the routed netlist with the activity of the same conversions.
     - row power; CI time in the README.
   * - R7
     - A .noise of the preamplifier alone misses the latch's own noise, 0.08 to 0.17 mV.
     - medium
     - The noise bench adds the latch input pair's term at its integration-phase bias, over 1/(2 t_int),
       referred through the preamplifier's gain. Both terms are printed.
     - comparator_noise (preamp_mv, latch_mv).
   * - R8
     - A drawn CDAC configuration was said to fail the lock check.
     - rejected
     - None needed: its limits are its own.
     - signoff run on the CDAC configuration, once the array is drawn.
   * - S1
     - A second channel seeded half a period of conversions away (2^22 conversions, 2^24 shifts) is
       only two shifts away modulo 2^23 - 1, so two of its four code bits equal the first channel's
       and the cross-spectrum floor stops falling.
     - medium
     - The second channel's seed is the state 2^22 single shifts (2^20 conversions) away, computed by
       scripts/lfsr_second_seed.py.
     - tests/test_logic_channels.py: worst correlation over lags -8 to 8 is 0.032 against a bound of
       0.0625, and the naive seed fails the same check (0.218). Row cross_spectrum_drop on the model's
       two channels, and tests/test_model.py, which builds a copy of the model with the naive seed
       (tests/cases/second_channel_naive_seed.patch) and sees the cross floor fall by only 6.5 dB.
   * - S2
     - A model that reduces the sampling front end to a gain from two points misses a cubic bow of the
       sampled charge, which alone can take SFDR to -62 dBc while levels and model agreement pass.
     - high
     - The model takes the sampled charge of the 33 front_end levels at each corner as a piecewise-linear
       curve, not a gain.
     - rows sfdr and sfdr_mismatch; the slow_gate_discharge fault takes the model's SFDR to 60.3 dBc.
   * - S3
     - The 0.8 to 1.0 V input common mode was never simulated, and a plain nfet preamplifier pair loses
       tail headroom at 0.8 V in ss_cold. Full scale at 1.0 V common mode also needs each side to reach
       1.75 V.
     - medium
     - The preamplifier pair is nfet_01v8_lvt (tail node 178 mV at 0.8 V, ss_cold). Each side's input
       range is 0.05 to 1.75 V.
     - rows comparator_noise_common_mode, comparator_errors, levels_common_mode (0.8 and 1.0 V at every
       corner), sampling_switch_resistance and sampling_switch_drive over 0.05 to 1.75 V, and the same
       block rows at the crossings in signoff/crossings.toml.

Review after the first landing
------------------------------

The first landing's netlists, benches and 16-level runs were read, and the levels bench was run again
with 12 conversions a level at tt and ff_hot. A second reading of the changed plan added M1 to M5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The mean codes of 12 conversions a level lie on an odd bow of about ±0.6 LSB, so the third
       harmonic of a -1 dBFS tone reaches -62 dBc at tt and -59 dBc at ff_hot while the levels row
       passes.
     - high
     - A front_end bench resolves the sampled charge at 33 levels. The sampling switch's gate now
       falls fast through its turn-off at every input, and comparator_input parks the preamplifier at
       vcm while the top plates sample.
     - row front_end_sfdr at every corner and at the four crossings; the levels-mean make target.
   * - L2
     - The spectral rows ran the model with nominal parameters only, so array mismatch was never
       tested against SFDR and the small-tone spur.
     - medium
     - Two locked rows, sfdr_mismatch and small_tone_spur_mismatch, over 10 fixed-seed samples.
     - the two rows, each block run of the model bench carrying its sample's mismatch.
   * - L3
     - The comparator's offset was never measured, and the model needs it.
     - medium
     - comparator_offset finds the decision threshold by bisection over 30 fixed-seed samples.
     - row comparator_offset (mean ± 3 sigma within ±15 mV).
   * - L4
     - tests/test_logic_bench.py applied a deliberate bug to a copy of the RTL, which is the job of a
       [[fault]] entry.
     - low
     - The patch tests/cases/swap_up_dn.patch is a [[fault]] entry of signoff/frisar.toml, and the test
       that applied it is gone.
     - the faults check (spec:logic_bench).
   * - M1
     - cdac_dnl stepped each side alone and read one top plate, so coupling from one side's bottom
       plates to the other side's top plate read as zero.
     - high
     - Each bit moves as in the converter, bp up and bn down together, and the differential top-plate
       move is read.
     - cdac_dnl on the extracted array (row cdac_dnl_mid, and cdac_dnl_nominal in signoff/cdac.toml).
       1 fF from bp8 to top_n moves the figure by -0.054 LSB in a scratch run.
   * - M2
     - Model agreement on single codes cannot see a bow under 1 LSB, and a front-end bench that read
       the residue in another comparator state could return a flat curve.
     - high
     - The front_end curve was checked once against the transistors' 12-conversion mean codes at tt and
       ff_hot, with each conversion's own dither code; on commit 4724eb1 a shift of at most 0.10 LSB
       (ff_hot) and 0.04 LSB (tt) of the model's input gives every level all its codes. The model's
       mean codes are within ±0.15 LSB of the transistors' at tt (0.083 LSB) and miss at ff_hot (0.167
       LSB after three attempts, signoff/pending model_check).
     - doc/design_notes.md (front end, check against the transistors), `make levels-mean` and
       `make model-check`, recorded in doc/datasheet.md.
   * - M3
     - A fix that cancels only the cubic part of the bow can leave the fifth harmonic at the 68 dBc limit.
     - medium
     - The row bounds the largest harmonic of the curve, not the third alone.
     - front_end.sfdr_dbc and the tests of measure/front_end.py.
   * - M4
     - A fault planted in the CDAC's generator never reaches an extracted weight.
     - medium
     - The fault that must move a model figure is planted in a block that stays schematic.
     - The [[fault]] tests/cases/slow_gate_discharge.patch fails spec:sfdr.
   * - M5
     - The CI count left out the model's samples, the fault reruns, the front_end and offset runs and a
       second drawn configuration.
     - medium
     - The configurations run side by side; long records stay out of sample runs and fault reruns.
     - CI wall time in the README. The model runs in Verilator.

Review of the front-end change
------------------------------

The fix for L1 adds a cell between the array and the comparator (comparator_input), so one reviewer
given only the specification and the changed plan tried to break it first, by hand, in numpy and in
small ngspice decks with the kit's devices standing in for cells that the plan did not size. Its
findings, and what we did with each:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A transmission gate with a plain pfet_01v8 reaches 29 kΩ at 1.0 V common mode in ss at 1.71 V
       and -40 C, and adds 0.21 mV rms of noise, which takes the comparator over its 0.35 mV target.
     - medium
     - The gate's pfet is pfet_01v8_lvt 8/0.35 (2.1 kΩ worst). The noise bench sees the array through
       the closed gates.
     - rows comparator_input_resistance (3 kΩ) and comparator_noise_target, at every corner and crossing.
   * - F2
     - With a constant gate-source drive, channel charge gives at most -106 dBc, so a faster gate fall
       was said not to remove the smooth bow.
     - high
     - Rejected with data. The real cell's cascode discharges the gate at an input-dependent rate, and
       that turn-off is the cause. With 22 fF in place of the comparator, a four times wider discharge
       path took HD3 from -64.1 to -82.5 dBc at tt (front_end, schematic).
     - row front_end_sfdr; the planted fault slow_gate_discharge, which gives 61.9 dBc at tt.
   * - F3
     - The gates add 6 to 9 fF on each top plate, not 3 fF, which moves the end codes by up to 0.9 LSB at
       ff against a model that takes its gain from the array alone.
     - low
     - The gates are transistors with junction areas in every bench, and the new nets carry wire
       estimates in frisar_core. The model's gain comes from the front_end curve.
     - front_end and levels at every corner.
   * - F4
     - A front_end bench that reads the residue with cmp_en held low reads vcm, and one with the gates
       closed through sampling measures the old mechanism.
     - low
     - The bench drives sample and cmp_en as in the conversion timing table, and reads just before the
       last decision.
     - benches/front_end.sp, generated by scripts/gen_front_end.py.

The reviewer found sound: charge conservation on the joined node (bow under 0.01 LSB in its probe),
the pass range at the first decision, break-before-make in both directions, kickback recovery, the
offset that the vcm reset adds (about 0.1 mV), leakage, and the charge that the reset returns to vcm.

Review after the third landing
------------------------------

The whole specification was built, with the CDAC drawn. The landed project was run from a clean clone,
its benches and netlists were read, and the model was run on inputs that no bench uses. Two more
readings then checked the work orders for the drawn blocks against the landed files, with short decks
at one corner. The ids below are these reviews' own. Items marked open come with later blocks and
stand in signoff/pending where they are rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - CI took 336 CPU minutes and 58 minutes of wall time on 8 cores, about 170 minutes on 2 cores,
       past CI's limit. front_end ran 26 times at about 8 CPU minutes each.
     - high
     - front_end holds its clock pin and applies each level's code at once, with KLU and a 20 ns
       longest step. The converter decks drop only the first conversion after reset, and run without
       bypass, with KLU. dither and comparator_offset are shorter. front_end_sfdr at the locked
       corners reads the model bench's own curve. .ci/run prints its wall time and CPU minutes.
     - CI's printed time and the README. The plan and the attempts are in the design notes (CI time).
   * - N2
     - The array's gain makes the codes clip about 0.33 dB below ±vref, and front_end's end levels were
       read with the code clamped at ±511 and the preamplifier steered, which bent the curve's ends.
     - medium
     - front_end's 33 levels span ±480 LSB, inside the array's range at every corner's gain, and the plot
       says so. `make full-scale` gives the input at which the first code clips at each corner and the
       model's SFDR 0.2 dB below it.
     - tests/test_front_end.py (levels inside the array at a gain of 1.06, clipping point of a known
       curve). The datasheet's full-scale table.
   * - N3
     - Under mismatch the front end sets SFDR (the worst of 10 samples gave 72.8 dBc with its own
       front_end curve), and no row held the front end's harmonic under the samples.
     - medium
     - The model bench prints the largest harmonic of the curve it takes, model.front_end_sfdr_dbc, at
       every corner and sample.
     - rows front_end_sfdr (locked corners) and front_end_sfdr_mismatch (10 samples, 74 dBc).
   * - N4
     - The logic takes about half of the power, most of its flip-flops clocked while idle.
     - low
     - Open. Clock gating and no dummy loads come with the standby mode.
     - the power row, and the logic power that the power bench prints.
   * - N5
     - Stress beyond the kit's model range: the latch's reset edge kicks the preamplifier outputs above
       vdd, the switch's pmid node falls to −0.6 V beside the sampled node, and comparator_input's
       NAND stack node floats at −0.2 V.
     - low
     - The drawn switch sits in a p+ guard ring tied to vss, and the pmid devices' own rings are joined
       to it. Open: the kickback and the stack node come with the comparator's next change.
     - layout/bootstrap_switch.tcl and its DRC and LVS in signoff/bootstrap_switch.toml.
   * - N6
     - The mean codes of 16 conversions of a DC input are not monotonic in 1/16 LSB steps, because 16
       consecutive LFSR codes hold only 6 to 12 of the 16 values.
     - none
     - None. Averaged spectra see the whole distribution. The datasheet says so.
     - the datasheet's note on dither.
   * - P1
     - Once a block is drawn, a fault that patches only its schematic is never simulated.
     - high
     - slow_gate_discharge plants the narrow discharge devices in layout/bootstrap_switch.tcl as well,
       with build = "make layout". Open for dither_ditn_same_code until the dither DAC is drawn.
     - the faults check of signoff/frisar.toml, which expects spec:sfdr to fail.
   * - P2
     - A drawn comparator is one flat extracted subcircuit, so comparator_noise could no longer place
       comparator_latch_input.
     - high
     - comparator_latch_input is a leaf of its own, drawn by layout/comparator_latch_input.tcl and
       placed inside the comparator's layout. Both are listed with their layouts.
     - comparator_noise on the extracted comparator and latch input, every corner and crossing.
   * - P3
     - The wire estimates in frisar_core are ideal capacitors, which LVS of the core refuses.
     - high
     - Open. They move to a file of their own when the core is drawn.
     - LVS of the core, when it is drawn.
   * - P4
     - The earlier aims left CI at 155 to 160 CPU minutes with every block drawn.
     - medium
     - Replaced by the tighter aims of S4.
     - CI's printed time.
   * - P5
     - The dither bench reads taps that the match may merge once the ladder is drawn.
     - medium
     - Open. Every probed net is labelled in the top cell of each drawn block (the switch's gate, the
       comparator's pre_p, pre_n, drain_p, drain_n, set_b and reset_b, comparator_input's connect,
       connect_b and reset); the taps come with the dither DAC's drawing.
     - bootstrap and comparator_noise on the extracted blocks.
   * - R2
     - comparator_decision with the converter decks' settings left 7 to 13 of 20 half-LSB decisions
       unresolved, which the converter's many time points at each edge hid.
     - low
     - The converter decks run at reltol 1e-3 without bypass, at which comparator_decision resolves
       every decision with the converter's settings. `make sim-accuracy` checks it.
     - `make sim-accuracy-all`: every decision resolved and right at the four corners, recorded in
       the design notes.
   * - Q3
     - The cheaper front_end was held against the reference on the schematic only, while the extracted
       blocks change its time constants.
     - medium
     - Both front_end decks come from scripts/gen_front_end.py, the reference with --reference, and
       `make sim-accuracy` compares them on the netlists as they stand, drawn blocks extracted.
     - `make sim-accuracy-all`, run once with every drawn block extracted and recorded in the design
       notes. front_end holds at tt, ss_cold and ff_hot and misses by 0.011 LSB at ss_cold_high,
       which stands in signoff/pending.
   * - Q4
     - A comparator drawn as leaves under a schematic parent would leave the nets between its stages
       as ideal wires, and the offset row would miss the drain-node imbalance.
     - medium
     - The comparator is drawn as one cell and listed with its layout, with comparator_latch_input
       inside it.
     - row comparator_offset_systematic in signoff/comparator.toml.
   * - S4
     - At the earlier aims the count was 135 to 145 CPU minutes before the new blocks.
     - high
     - The count comes first, redone from the clean-clone run.
     - the design notes (CI time) and CI's printed time.
   * - S5
     - The accuracy check ran only at tt and ff_hot, while the latch regenerates slowest at ss_cold.
     - medium
     - `make sim-accuracy` runs at tt, ss_cold, ff_hot and ss_cold_high, and includes comparator_decision
       with the converter's settings.
     - `make sim-accuracy`.
   * - T1
     - After a power-up reset the first code was 197 LSB low at tt, with valid high, because reset held
       sample high and the boost capacitors stayed empty.
     - high
     - sample is low in reset.
     - row power_up_first_code.
   * - T2
     - No input source resistance was given, though the front end's third harmonic rises with it,
       and the vref current quoted the vref power's µW figure.
     - medium
     - 50 Ω a side in Pins and Operating conditions; vref about 19 µA.
     - doc/datasheet.md.
