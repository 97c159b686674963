#!/usr/bin/env python3
"""Serialiser bench stimulus

Writes the PRBS7 data sources and the expected serial bits into benches/ser.sp,
between its marker lines. Run it again after changing the timing below.
"""
import argparse
import sys
from pathlib import Path

PERIOD = 156.25e-12
CLOCK_START = 100e-12
FIRST_EDGE = 7
LAUNCH = 100e-12
EDGE = 20e-12
WORDS = 13
LATENCY = 60e-12
MARKERS = {
    "sources": ("* Data sources begin", "* Data sources end"),
    "expected": ("* Expected bits begin", "* Expected bits end"),
}


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1), oldest bit first, from a non-zero 7-bit state."""
    if not 0 < state < 128:
        raise ValueError(f"PRBS7 state must be 1 to 127, got {state}")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def words(count):
    """Serial bits cut into 10-bit words, d0 first on the wire."""
    bits = prbs7(10 * count)
    return [bits[10 * index:10 * index + 10] for index in range(count)]


def first_edge():
    """Start of the source clock edge that the counter counts first after reset."""
    return CLOCK_START + FIRST_EDGE * PERIOD


def pwl(levels):
    """PWL points of one data input: 0 before word 0, then one level a word."""
    points = [(0.0, 0)]
    previous = 0
    for index, level in enumerate(levels):
        start = first_edge() + index * 5 * PERIOD + LAUNCH
        if level != previous:
            points += [(start, previous), (start + EDGE, level)]
        previous = level
    return points


def format_pwl(name, points):
    text = " ".join(f"{time * 1e12:.3f}p {'{vdd}' if level else '0'}" for time, level in points)
    return f"V{name} {name}_src 0 PWL({text})"


def sources(count):
    data = words(count)
    lines = [format_pwl(f"d{bit}", pwl([word[bit] for word in data])) for bit in range(10)]
    lines += [f"Rd{bit} d{bit}_src d{bit} {{1k*rscale}}" for bit in range(10)]
    lines += [f"Cd{bit} d{bit} 0 {{1f*wscale}}" for bit in range(10)]
    return lines


def expected(count):
    serial = [bit for word in words(count) for bit in word]
    return [
        f"let bit_count = {len(serial)}",
        f"let first_boundary = {first_edge() + 3.5 * PERIOD + LATENCY:.6e}",
        f"let unit_interval = {PERIOD / 2:.6e}",
        f"let power_start = {first_edge() + 5 * PERIOD:.6e}",
        f"let power_stop = {first_edge() + 5 * PERIOD * count:.6e}",
        "compose expected values " + " ".join(str(bit) for bit in serial),
    ]


def replace(text, key, lines):
    begin, end = MARKERS[key]
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"the deck needs exactly one '{begin}' and one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + "\n".join([begin] + lines + [end]) + tail


def update(deck_path, count=WORDS):
    text = Path(deck_path).read_text()
    text = replace(text, "sources", sources(count))
    text = replace(text, "expected", expected(count))
    Path(deck_path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the serialiser bench stimulus")
    parser.add_argument("deck", nargs="?", default="benches/ser.sp")
    parser.add_argument("--words", type=int, default=WORDS)
    args = parser.parse_args(argv)
    if args.words < 10:
        parser.error("at least 10 words are needed for 100 checked bits")
    print(f"writing {args.words} PRBS7 words into {args.deck}")
    update(args.deck, args.words)
    print("done")


if __name__ == "__main__":
    sys.exit(main())
