#!/usr/bin/env python3
# =============================================================================
# tmon_whole.py      One whole monitor reading on transistors
# =============================================================================
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import timemon                                            # noqa: E402
import timemon_measure as measure                         # noqa: E402
from model import tmon                                    # noqa: E402

INTERVAL_PS = 200


def stream(env, name, cycles, interval_ps, zero):
    """Bits of one reading: preset, then cycles strobes with the swap at half."""
    folder, vdd = env[2], env[3]
    deck = timemon.stream_deck(env, "@DATA@", cycles, interval_ps, cycles // 2)
    if zero:
        if "vzero zero 0 0\n" not in deck:
            raise timemon.BenchError("stream deck has no zero source to set")
        deck = deck.replace("vzero zero 0 0\n", f"vzero zero 0 {vdd}\n")
    table = timemon.simulate(folder, name, deck, 6)
    opens = [timemon.opening(cycle) for cycle in range(cycles)]
    _, _, _, bits = measure.cycle_samples(table[:, 0], table[:, 1], table[:, 2], opens, vdd)
    return [int(bit) for bit in bits]


def combine(zero_folder, reading_folder):
    zero_bits = [int(c) for c in (Path(zero_folder) / "zero_bits.txt").read_text().strip()]
    bits = [int(c) for c in (Path(reading_folder) / "reading_bits.txt").read_text().strip()]
    quarter_ps, flags = tmon.reading(zero_bits, bits)
    print(f"applied_ps = {INTERVAL_PS}")
    print(f"reading_ps = {quarter_ps / 4:.2f}")
    print(f"error_ps = {abs(quarter_ps / 4 - INTERVAL_PS):.2f}")
    print(f"flags = {sum(1 for value in flags.values() if value)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=tmon.CYCLES)
    parser.add_argument("--part", choices=["zero", "reading"])
    parser.add_argument("--combine", nargs=2, metavar=("ZERO_FOLDER", "READING_FOLDER"))
    args = parser.parse_args()
    if args.combine:
        combine(*args.combine)
        return
    if not args.part:
        raise ValueError("give --part or --combine")

    env = timemon.environment()
    zero = args.part == "zero"
    bits = stream(env, args.part, args.cycles, 0 if zero else INTERVAL_PS, zero)
    (env[2] / f"{args.part}_bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    print(f"{args.part}_density = {sum(bits) / len(bits):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (timemon.BenchError, tmon.MonitorError, OSError, ValueError) as error:
        print(f"whole reading failed: {error}", file=sys.stderr)
        sys.exit(1)
    except subprocess.SubprocessError as error:
        print(f"whole reading failed: {error}", file=sys.stderr)
        sys.exit(1)
