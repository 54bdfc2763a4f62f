import re
import sys

import pytest

from tests import lfsr_model, logic_sim

sys.path.insert(0, str(logic_sim.ROOT / "scripts"))
import lfsr_second_seed  # noqa: E402


def prime_factors(number):
    factors, divisor = [], 2
    while divisor * divisor <= number:
        while number % divisor == 0:
            factors.append(divisor)
            number //= divisor
        divisor += 1
    if number > 1:
        factors.append(number)
    return sorted(set(factors))


@pytest.mark.parametrize("seed", [1, 0x211080, 0x5A5A5A])
def test_rtl_codes_match_model(tmp_path, seed):
    conversions = 600
    rtl = logic_sim.conversion_codes(tmp_path, seed, conversions)
    assert rtl == lfsr_model.conversion_codes(seed, conversions)


def test_model_is_not_a_one_shift_register():
    # a register stepping once a conversion would fail this comparison
    one_shift = []
    state = 1
    for _ in range(100):
        state = lfsr_model.shift(state)
        one_shift.append(state & 0xF)
    assert lfsr_model.conversion_codes(1, 100) != one_shift


def test_jump_matches_single_shifts():
    for seed in (1, 0x400000, 0x123456):
        for shifts in (0, 1, 4, 23, 24, 1000, 12345):
            assert lfsr_second_seed.jump(seed, shifts) == lfsr_model.advance(seed, shifts)


def test_period_is_maximal():
    # x has order exactly 2^23 - 1, checked on the prime factors of the period
    period = lfsr_second_seed.PERIOD
    factors = prime_factors(period)
    assert factors == [47, 178481]
    assert lfsr_second_seed.jump(1, period) == 1
    for factor in factors:
        assert lfsr_second_seed.jump(1, period // factor) != 1
    # four shifts a conversion keep the full period because gcd(4, period) = 1
    assert period % 2 == 1


def test_model_period_short_run():
    # no state repeats in the first 2^16 shifts from seed 1
    seen = set()
    state = 1
    for _ in range(1 << 16):
        assert state not in seen and state != 0
        seen.add(state)
        state = lfsr_model.shift(state)


def test_second_seed_in_rtl_matches_generator():
    text = (logic_sim.RTL_DIR / "frisar_logic.sv").read_text()
    found = re.findall(r"SECOND_CHANNEL_SEED\s*=\s*23'h([0-9a-fA-F]+)", text)
    assert len(found) == 1
    assert int(found[0], 16) == lfsr_second_seed.second_seed(1)


def test_second_seed_is_two_to_the_22_shifts():
    # the single-shift model walks the whole way, 4M shifts
    assert lfsr_model.advance(1, 1 << 22) == lfsr_second_seed.second_seed(1)


def test_naive_seed_is_two_shifts():
    assert lfsr_second_seed.jump(1, 4 << 22) == lfsr_model.advance(1, 2)
