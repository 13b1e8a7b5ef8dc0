#!/usr/bin/env python3
# Error-feedback loop of make bench-loop

import math
import statistics
import sys
import time

import numpy as np

# Quantizer of 9 levels over +-1. The NTF's taps of 2 and 1 keep the loop
# input of a -20 dBFS sine within 0.1 plus three half steps, well inside them.
STEP = 0.25


def error_feedback(x):
    # Per-sample loop of a reference model: numpy holds the signals, the loop
    # itself is plain Python on one sample at a time, with no vectorising.
    # u[n] = x[n] + 2 e[n-2] + e[n-4] gives Y = X + (1 + z^-2)^2 E.
    y = np.zeros(len(x))
    e = np.zeros(len(x) + 4)
    for n in range(len(x)):
        u = x[n] + 2.0 * e[n + 2] + e[n]
        q = STEP * math.floor(u / STEP + 0.5)
        q = min(1.0, max(-1.0, q))
        y[n] = q
        e[n + 4] = q - u
    return y, e[4:]


def check_no_overload(e):
    largest = float(np.max(np.abs(e)))
    if largest > STEP / 2:
        raise ValueError(f"quantization error {largest:.4f} exceeds half a step, the loop overloaded")


def main():
    if len(sys.argv) != 3 or not all(word.isdigit() and int(word) > 0 for word in sys.argv[1:]):
        sys.exit("usage: bench_loop.py SAMPLES RUNS, both counts of 1 or more")
    samples = int(sys.argv[1])
    runs = int(sys.argv[2])

    # Sine at -20 dBFS near fs/4, as on the Tcl side
    rng = np.random.default_rng(1)
    n = np.arange(samples)
    x = 0.1 * np.sin(2.0 * np.pi * (0.25 + 3.0 / samples) * n + 2.0 * np.pi * rng.random())

    # Time each run of the loop alone, in CPU seconds as on the Tcl side
    seconds = []
    for _ in range(runs):
        start = time.process_time()
        y, e = error_feedback(x)
        seconds.append(time.process_time() - start)

    # Refuse a loop that overloaded its quantizer
    try:
        check_no_overload(e)
    except ValueError as problem:
        sys.exit(f"python: {problem}")

    median = statistics.median(seconds)
    print(f"python loop: {samples} samples, median of {runs} runs {median:.3f} s, {samples / median:.0f} samples per second")


if __name__ == "__main__":
    main()
