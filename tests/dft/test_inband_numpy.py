# In-band figures checked against numpy

import functools
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "dft"
BIT_FILES = ["ideal_m6.bits", "paper_m20.bits"]

FS = 8e6
BW = 1e4
BETA = 20.0
FULL_SCALE = 0.5
DB_FIGURES = ["signal_dbfs", "noise_dbfs", "snr_db", "dr_db"]
TOLERANCE_DB = 0.1


def read_bits(path):
    # Map 1 to +1 and 0 to -1
    bits = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        assert set(line) <= {"0", "1"}, f"{path.name}: stray character in {line!r}"
        bits.extend(1.0 if bit == "1" else -1.0 for bit in line)
    return np.array(bits)


def signal_frequency(samples):
    return FS / 4 + 3 * FS / samples


def kaiser_lobe(beta):
    return math.ceil(math.sqrt(1 + (beta / math.pi) ** 2))


def inband_figures(x, fsig, window, lobe, leave_out_tone=True, scale_up=False):
    n = len(x)

    # One-sided power per bin
    spectrum = np.fft.fft(window * x)
    power = 2 * np.abs(spectrum) ** 2 / (n * np.sum(window**2))

    # Split the band
    reach = math.floor(BW / 2 * n / FS)
    band = np.arange(n // 4 - reach, n // 4 + reach + 1)
    tone = round(fsig * n / FS)
    in_tone = np.abs(band - tone) <= lobe
    signal = power[band[in_tone]].sum()
    if leave_out_tone:
        noise = power[band[~in_tone]].sum()
        if scale_up:
            noise *= len(band) / (len(band) - in_tone.sum())
    else:
        noise = power[band].sum()

    return {
        "band_bins": len(band),
        "signal_bins": int(in_tone.sum()),
        "signal_dbfs": 10 * math.log10(signal / FULL_SCALE),
        "noise_dbfs": 10 * math.log10(noise / FULL_SCALE),
        "snr_db": 10 * math.log10(signal / noise),
        "dr_db": 10 * math.log10(FULL_SCALE / noise),
    }


def numpy_figures(name, kind="kaiser", leave_out_tone=True, scale_up=False):
    x = read_bits(CASES / name)
    n = len(x)
    if kind == "kaiser":
        window, lobe = np.kaiser(n, BETA), kaiser_lobe(BETA)
    else:
        window, lobe = np.hanning(n), 2
    return inband_figures(x, signal_frequency(n), window, lobe, leave_out_tone, scale_up)


@functools.lru_cache(maxsize=None)
def tool_figures(name):
    samples = len(read_bits(CASES / name))
    command = [
        "tclsh", str(ROOT / "bin" / "ossizer"), "inband", str(CASES / name),
        "--fs", repr(FS), "--bw", repr(BW), "--fsig", repr(signal_frequency(samples)),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"ossizer inband {name} failed: {result.stderr.strip()}"

    # Parse the name = value lines
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key.strip()] = value.strip()
    return figures


@pytest.mark.parametrize("name", BIT_FILES)
def test_tool_matches_numpy(name):
    tool = tool_figures(name)
    ours = numpy_figures(name)
    samples = len(read_bits(CASES / name))

    # Check the settings the tool used
    assert int(tool["samples"]) == samples
    assert tool["window"] == "kaiser"
    assert float(tool["beta"]) == BETA
    assert float(tool["fsig"]) == pytest.approx(signal_frequency(samples), abs=1e-6)

    # Compare bin counts exactly
    assert int(tool["band_bins"]) == ours["band_bins"]
    assert int(tool["signal_bins"]) == ours["signal_bins"]

    # Compare the dB figures
    for figure in DB_FIGURES:
        difference = abs(float(tool[figure]) - ours[figure])
        assert difference <= TOLERANCE_DB, (
            f"{name} {figure}: tool {tool[figure]}, numpy {ours[figure]:.4f}"
        )


@pytest.mark.parametrize(
    "kind, leave_out_tone, scale_up",
    [("hann", True, False), ("kaiser", False, False), ("kaiser", True, True)],
    ids=["hann-window", "tone-in-noise", "noise-scaled-up"],
)
def test_wrong_definition_is_caught(kind, leave_out_tone, scale_up):
    # Take the largest gap over both files and all dB figures
    largest = 0.0
    for name in BIT_FILES:
        tool = tool_figures(name)
        wrong = numpy_figures(name, kind, leave_out_tone, scale_up)
        for figure in DB_FIGURES:
            largest = max(largest, abs(float(tool[figure]) - wrong[figure]))
    assert largest > TOLERANCE_DB, f"{kind}, leave_out_tone={leave_out_tone}, scale_up={scale_up}: gap {largest:.4f} dB"
