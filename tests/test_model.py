import re
import shutil
import subprocess
import sys
from statistics import NormalDist

import numpy as np
import pytest

from measure import spectrum
from model.run import BINARY, ModelError, ideal_parameters, read_codes, run_model, write_parameters
from tests import lfsr_model, logic_sim

sys.path.insert(0, str(logic_sim.ROOT / "scripts"))
import lfsr_second_seed  # noqa: E402

CASES = logic_sim.CASES
SECOND_SEED = 0x211080
NAIVE_SEED = 0x000004


def parameters_file(folder, **changes):
    parameters = ideal_parameters()
    parameters.update(changes)
    return write_parameters(folder / "params.txt", parameters)


def ideal_code(value):
    return int(np.clip(np.floor(value) + 512, 0, 1023))


# IDEAL CONVERTER
def test_ramp_at_code_centres_gives_every_code_once(tmp_path):
    centres = np.arange(1024) - 511.5
    codes = run_model(tmp_path, centres, parameters_file(tmp_path), dither=False, noise=False)
    assert codes.tolist() == list(range(1024))


def test_raised_bit_5_weight_moves_its_transition(tmp_path):
    # The transition into code 63 sits at -449 LSB. Raising bit 5 by one LSB moves it down to
    # -450, lowering it moves the transition into code 62 up to -449, and with Vcm-based
    # switching codes 63 and 64 then go missing.
    inputs = [-450.5, -449.5, -448.5, -446.5]
    expected = {32.0: [61, 62, 63, 65], 33.0: [62, 63, 63, 64], 31.0: [60, 61, 62, 66]}
    for weight, codes in expected.items():
        weights = [256.0, 128.0, 64.0, weight, 16.0, 8.0, 4.0, 2.0, 1.0]
        folder = tmp_path / f"bit5_{weight:g}"
        folder.mkdir()
        result = run_model(folder, inputs, parameters_file(folder, weights=weights),
                           dither=False, noise=False)
        assert result.tolist() == codes, f"bit 5 weight {weight}"


def test_offset_is_subtracted(tmp_path):
    codes = run_model(tmp_path, [0.5, 100.5], parameters_file(tmp_path, offset=2.0),
                      dither=False, noise=False)
    assert codes.tolist() == [510, 610]


def test_curve_interpolates_and_extrapolates(tmp_path):
    curve = np.linspace(-512.0, 512.0, 33)
    bowed = curve.copy()
    bowed[18] += 4.0  # the point at 64 LSB
    codes = run_model(tmp_path, [48.5, 64.5, 100.5], parameters_file(tmp_path, curve_output=bowed),
                      dither=False, noise=False)
    assert codes.tolist() == [562, 580, 612]

    folder = tmp_path / "gain"
    folder.mkdir()
    codes = run_model(folder, [540.5, -540.5, 0.5], parameters_file(folder, curve_output=0.9 * curve),
                      dither=False, noise=False)
    assert codes.tolist() == [ideal_code(0.9 * 540.5), ideal_code(-0.9 * 540.5), 512]
    assert codes.tolist() == [998, 25, 512]


# DITHER
def test_dither_moves_codes_by_its_term_only(tmp_path):
    conversions = 1024
    dither = np.array(ideal_parameters()["dither"])
    levels = lfsr_model.conversion_codes(1, conversions)
    params = parameters_file(tmp_path)
    for value in (37.5, 37.25, -200.75):
        folder = tmp_path / f"dc_{value:g}"
        folder.mkdir()
        codes = run_model(folder, np.full(conversions, value), params, dither=True, noise=False)

        # the first conversion after reset starts before dither_en has passed its synchroniser
        terms = np.concatenate([[0.0], dither[levels[1:]]])
        assert codes.tolist() == [ideal_code(value + term) for term in terms]
        assert abs(codes.mean() - (value + 511.5)) < 0.1
    assert len(set(codes.tolist())) == 2


def test_dither_code_follows_the_lfsr(tmp_path):
    conversions = 300
    params = parameters_file(tmp_path, dither=np.arange(16.0))
    inputs = np.full(conversions, 0.5)
    expected = {name: [0] + lfsr_model.conversion_codes(seed, conversions)[1:]
                for name, seed in (("a", 1), ("b", SECOND_SEED))}

    channel_a, channel_b = run_model(tmp_path, inputs, params, channels=2, dither=True, noise=False)
    assert (channel_a - 512).tolist() == expected["a"]
    assert (channel_b - 512).tolist() == expected["b"]
    assert expected["a"] != expected["b"]


# CROSS-SPECTRUM OF THE TWO CHANNELS
def patched_model(workdir, patch_file):
    """Verilator build of a copy of the model with a test patch applied."""
    shutil.copytree(logic_sim.ROOT / "model", workdir / "model")
    applied = subprocess.run(["patch", "-p1", "-d", str(workdir), "-i", str(patch_file)],
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sources = [str(path) for path in sorted((logic_sim.ROOT / "rtl").glob("*.sv"))]
    sources += [str(workdir / "model" / name) for name in ("frisar_text.sv", "frisar_model.sv",
                                                           "frisar_model_tb.sv")]
    built = subprocess.run(["verilator", "--binary", "--timing", "--threads", "1", "-j", "2",
                            "-Wno-BADVLTPRAGMA", "-CFLAGS", "-O2", "--top-module", "frisar_model_tb",
                            "--Mdir", str(workdir / "build"), "-o", "frisar_model", *sources],
                           capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    return workdir / "build" / "frisar_model"


def cross_floor_drop(folder, binary):
    records, points = 64, 4096
    folder.mkdir()
    tone_bin = spectrum.prime_bin(points, 31e3)
    inputs = spectrum.tone_lsb(records + 1, points, -40.0, tone_bin)
    params = parameters_file(folder, noise=0.1)
    channel_a, channel_b = run_model(folder, inputs, params, channels=2, binary=binary)
    return spectrum.cross_floor_drop_db(channel_a[points:], channel_b[points:], points, tone_bin, records)


def test_naive_second_seed_stops_the_cross_floor_falling(tmp_path):
    binary = patched_model(tmp_path, CASES / "second_channel_naive_seed.patch")
    naive = seed_value(tmp_path / "model" / "frisar_model_tb.sv", "SECOND_SEED")
    assert naive == NAIVE_SEED == lfsr_second_seed.jump(1, 4 * (1 << 22))
    sequence = lfsr_model.conversion_codes(NAIVE_SEED, 300)
    params = parameters_file(tmp_path, dither=np.arange(16.0))
    codes = run_model(tmp_path / "codes", np.full(300, 0.5), params, channels=2, dither=True, noise=False,
                      binary=binary)[1]
    assert (codes - 512).tolist() == [0] + sequence[1:]

    product = cross_floor_drop(tmp_path / "product", BINARY)
    naive = cross_floor_drop(tmp_path / "naive", binary)
    print(f"cross floor drop over 64 records: {product:.2f} dB, naive second seed {naive:.2f} dB")
    assert 7.5 <= product <= 9.5
    assert naive < 7.5


def test_dither_off_applies_no_term(tmp_path):
    params = parameters_file(tmp_path, dither=np.arange(16.0))
    codes = run_model(tmp_path, np.full(64, 0.5), params, dither=False, noise=False)
    assert set(codes.tolist()) == {512}


# NOISE
def reference_codes(value, sigma, conversions, seed):
    """numpy version of the comparator equations with binary weights, no dither and no offset."""
    rng = np.random.default_rng(seed)
    residue = np.full(conversions, float(value))
    decision = residue + sigma * rng.standard_normal(conversions) > 0
    codes = decision.astype(int) << 9
    for bit in range(8, -1, -1):
        residue = residue - np.where(decision, 1.0, -1.0) * 2.0 ** bit
        decision = residue + sigma * rng.standard_normal(conversions) > 0
        codes |= decision.astype(int) << bit
    return codes


def test_noise_sigma_from_decision_probability(tmp_path):
    # Just above the transition into code 532 only the last decision is in doubt, so the share
    # of codes at or above 532 is Phi(distance / sigma).
    sigma = 0.3
    params = parameters_file(tmp_path, noise=sigma)
    for distance in (0.15, 0.45):
        folder = tmp_path / f"above_{distance:g}"
        codes = run_model(folder, np.full(8192, 20.0 + distance), params, dither=False,
                          noise=True, seed=11)
        share = np.mean(codes >= 532)
        estimate = distance / NormalDist().inv_cdf(share)
        print(f"{distance} LSB above the transition: share {share:.4f}, sigma {estimate:.3f} LSB")
        assert abs(estimate / sigma - 1) < 0.1
        assert set(codes.tolist()) <= {530, 531, 532, 533}


def test_noise_code_spread(tmp_path):
    # Each of the ten decisions draws its own noise and the array has no redundancy, so the
    # code spread of a mid-code input is about 0.8 sigma once sigma reaches an LSB.
    sigma = 2.0
    codes = run_model(tmp_path, np.full(8192, 20.5), parameters_file(tmp_path, noise=sigma),
                      dither=False, noise=True, seed=11)
    reference = reference_codes(20.5, sigma, 100000, seed=3)
    print(f"code spread {codes.std():.3f} LSB, reference {reference.std():.3f} LSB")
    assert abs(codes.std() / reference.std() - 1) < 0.05
    assert abs(codes.std() / sigma - 1) < 0.25
    assert abs(codes.mean() - 532) < 0.2


def test_noise_follows_its_seed_and_switch(tmp_path):
    params = parameters_file(tmp_path, noise=1.0)
    inputs = np.full(256, 20.5)
    runs = {}
    for name, seed, noise in (("first", 5, True), ("again", 5, True), ("other", 6, True),
                              ("off", 5, False)):
        runs[name] = run_model(tmp_path / name, inputs, params, dither=False, noise=noise, seed=seed)
    assert runs["first"].tolist() == runs["again"].tolist()
    assert runs["first"].tolist() != runs["other"].tolist()
    assert set(runs["off"].tolist()) == {532}

    channel_a, channel_b = run_model(tmp_path / "two", inputs, params, channels=2, dither=False,
                                     noise=True, seed=5)
    assert channel_a.tolist() == runs["first"].tolist()
    assert channel_a.tolist() != channel_b.tolist()


# SECOND CHANNEL SEED
def seed_value(path, name):
    found = re.findall(rf"localparam logic \[22:0\] {name}\s*=\s*23'h([0-9a-fA-F]+);",
                       path.read_text())
    if len(found) != 1:
        pytest.fail(f"expected one {name} in {path}, found {len(found)}")
    return int(found[0], 16)


def test_testbench_second_seed_equals_the_logic():
    logic_seed = seed_value(logic_sim.ROOT / "rtl" / "frisar_logic.sv", "SECOND_CHANNEL_SEED")
    bench_seed = seed_value(logic_sim.ROOT / "model" / "frisar_model_tb.sv", "SECOND_SEED")
    assert bench_seed == logic_seed == SECOND_SEED == lfsr_second_seed.second_seed(1)


# BAD INPUTS
@pytest.mark.parametrize("case, message", [
    ("model_params_missing_key.txt", r"model_params_missing_key\.txt: missing key offset"),
    ("model_params_wrong_count.txt", r"model_params_wrong_count\.txt:2: weights takes 9 numbers, found 8"),
    ("model_params_garbled.txt", r"model_params_garbled\.txt:7: not a number: 0\.O5"),
    ("model_params_unknown_key.txt", r"model_params_unknown_key\.txt:8: unknown key gain"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, case, message):
    with pytest.raises(ModelError, match=message):
        run_model(tmp_path, [0.5, 1.5], CASES / case, noise=False)


def test_missing_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(ModelError, match=r"absent\.txt: cannot open the parameter file"):
        run_model(tmp_path, [0.5], tmp_path / "absent.txt")


def test_descending_curve_stops_the_model(tmp_path):
    curve = np.linspace(-512.0, 512.0, 33)
    curve[[10, 11]] = curve[[11, 10]]
    with pytest.raises(ModelError, match="curve_input must rise, point 11"):
        run_model(tmp_path, [0.5], parameters_file(tmp_path, curve_input=curve))


def test_negative_noise_stops_the_model(tmp_path):
    with pytest.raises(ModelError, match="noise must not be negative"):
        run_model(tmp_path, [0.5], parameters_file(tmp_path, noise=-0.1))


def test_garbled_input_file_stops_the_model(tmp_path):
    params = parameters_file(tmp_path)
    result = subprocess.run([str(BINARY), f"+params={params}",
                             f"+inputs={CASES / 'model_inputs_garbled.txt'}",
                             f"+codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "model_inputs_garbled.txt:3: expected one number a line" in result.stdout + result.stderr


def test_missing_binary_is_an_error(tmp_path):
    with pytest.raises(ModelError, match="missing; run make model"):
        run_model(tmp_path, [0.5], parameters_file(tmp_path), binary=tmp_path / "none")


@pytest.mark.parametrize("case, channels, message", [
    ("model_codes_garbled.txt", 1, r":3: expected 2 unsigned integers"),
    ("model_codes_short.txt", 1, r"2 codes for 3 inputs"),
    ("model_codes_out_of_order.txt", 2, r"indices out of order"),
    ("model_codes_out_of_order.txt", 1, r":1: expected 2 unsigned integers"),
    ("absent.txt", 1, r"wrote no codes file"),
])
def test_bad_codes_file_is_an_error(case, channels, message):
    with pytest.raises(ModelError, match=message):
        read_codes(CASES / case, 3, channels)


def test_codes_file_reads_one_channel():
    codes = read_codes(CASES / "model_codes_short.txt", 2, 1)
    assert codes[:, 0].tolist() == [512, 513]
