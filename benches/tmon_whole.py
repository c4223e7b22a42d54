#!/usr/bin/env python3
# =============================================================================
# tmon_whole.py      One whole monitor reading on transistors
# =============================================================================
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure                                            # noqa: E402
import timemon                                            # noqa: E402
import timemon_measure as packets                         # noqa: E402

tmon = timemon.tmon

INTERVAL_PS = 200


def stream(env, name, cycles, interval_ps, zero):
    """Bits of one reading as the logic counts them: preset, settling bits, then cycles."""
    total = cycles + timemon.SETTLE_BITS
    deck = timemon.stream_deck(env, "@DATA@", total, interval_ps,
                               cycles // 2 + timemon.SETTLE_BITS, zero=zero)
    table = timemon.simulate(env.folder, name, deck, timemon.STREAM_VECTORS,
                             timemon.opening(total))
    opens = [timemon.opening(cycle) for cycle in range(total)]
    _, _, _, bits = packets.cycle_samples(table["time"], table["v(vint)"], table["v(bit)"],
                                          opens, env.vdd)
    return [int(bit) for bit in bits[timemon.SETTLE_BITS:]]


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
    (env.folder / f"{args.part}_bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    print(f"{args.part}_density = {sum(bits) / len(bits):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (timemon.BenchError, measure.MeasureError, tmon.MonitorError, OSError,
            ValueError) as error:
        print(f"whole reading failed: {error}", file=sys.stderr)
        sys.exit(1)
    except subprocess.SubprocessError as error:
        print(f"whole reading failed: {error}", file=sys.stderr)
        sys.exit(1)
