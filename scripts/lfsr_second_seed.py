#!/usr/bin/env python3
"""Start state of the second channel's dither LFSR.

The register steps as a multiply by x modulo x^23 + x^18 + 1, so the state
n shifts after a seed is seed * x^n reduced by the polynomial. The second
channel starts 2^22 shifts (2^20 conversions) after the first.
"""

import argparse

WIDTH = 23
POLYNOMIAL = (1 << 23) | (1 << 18) | 1
PERIOD = (1 << WIDTH) - 1
SHIFTS_PER_CONVERSION = 4


def multiply(left, right):
    product = 0
    while right:
        if right & 1:
            product ^= left
        right >>= 1
        left <<= 1
        if left >> WIDTH & 1:
            left ^= POLYNOMIAL
    return product


def jump(seed, shifts):
    """State reached from seed after the given number of single shifts."""
    power, base = 1, 0b10
    shifts %= PERIOD
    while shifts:
        if shifts & 1:
            power = multiply(power, base)
        base = multiply(base, base)
        shifts >>= 1
    return multiply(seed, power)


def second_seed(first_seed=1):
    return jump(first_seed, 1 << 22)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--first", type=lambda text: int(text, 0), default=1,
                        help="first channel's seed (default 1)")
    args = parser.parse_args()
    if not 0 < args.first <= PERIOD:
        parser.error("seed must be a nonzero 23-bit state")

    corrected = second_seed(args.first)
    naive = jump(args.first, SHIFTS_PER_CONVERSION * (1 << 22))
    print(f"second channel seed: 23'h{corrected:06x} (2^22 shifts)")
    print(f"half a period of conversions: 23'h{naive:06x} "
          f"({SHIFTS_PER_CONVERSION * (1 << 22) % PERIOD} shifts, not used)")


if __name__ == "__main__":
    main()
