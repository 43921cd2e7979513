# ==============================================================================
# test_dwa_rotation.py    dwa.sv against a reference rotation in Icarus
# ==============================================================================
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "dwa_random_tb.sv", ROOT / "rtl" / "dwa.sv"]
LINE = re.compile(r"^cycle (\d+) sel ([0-9a-f]{2}) dout ([0-9a-f])$")


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------
def rotate(codes):
    """Expected (sel, dout) after each falling edge, from (dwa_en, therm) pairs."""
    pointer = 0
    expected = []
    for enable, therm in codes:
        if enable not in (0, 1) or not 0 <= therm <= 0xFF:
            raise ValueError(f"bad input {enable}, {therm}")
        count = bin(therm).count("1")
        sel = 0
        for unit in range(count):
            sel |= 1 << ((pointer + unit) % 8)
        expected.append((sel, count))
        if enable:
            pointer = (pointer + count) % 8
    return expected


def parse(text, cycles):
    """Per-cycle (sel, dout) from the bench output, which must be complete."""
    rows = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            rows[int(match.group(1))] = (int(match.group(2), 16), int(match.group(3), 16))
    if sorted(rows) != list(range(cycles)):
        raise ValueError(f"bench printed {len(rows)} of {cycles} cycles")
    return [rows[n] for n in range(cycles)]


def simulate(codes, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    stimulus = folder / "codes.hex"
    stimulus.write_text("".join(f"{(enable << 8) | therm:03x}\n" for enable, therm in codes))
    program = folder / "dwa_random.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+codes={stimulus}", f"+cycles={len(codes)}"],
                            check=True, capture_output=True, text=True)
    return parse(result.stdout, len(codes))


def thermometer(count):
    return (1 << count) - 1


# ------------------------------------------------------------------------------
# Known sequence
# ------------------------------------------------------------------------------
# Counts 3 5 8 0 7 2 6 1 4, a bubble code of count 3, then 5 2 with DWA_EN low.
KNOWN_CODES = [(1, thermometer(k)) for k in (3, 5, 8, 0, 7, 2, 6, 1, 4)] + [(1, 0b00001011)] + \
              [(0, thermometer(k)) for k in (5, 2)]
KNOWN_SEL = [0x07, 0xF8, 0xFF, 0x00, 0x7F, 0x81, 0x7E, 0x80, 0x0F, 0x70, 0x8F, 0x81]
KNOWN_DOUT = [3, 5, 8, 0, 7, 2, 6, 1, 4, 3, 5, 2]


def test_reference_known_sequence():
    assert rotate(KNOWN_CODES) == list(zip(KNOWN_SEL, KNOWN_DOUT))


def test_rtl_known_sequence(tmp_path):
    assert simulate(KNOWN_CODES, tmp_path) == list(zip(KNOWN_SEL, KNOWN_DOUT))


def test_rtl_random_codes(tmp_path):
    generator = random.Random(20260)
    codes = []
    for _ in range(600):
        therm = thermometer(generator.randint(0, 8))
        if generator.random() < 0.1:
            therm ^= 1 << generator.randint(0, 7)
        codes.append((int(generator.random() < 0.9), therm))
    assert simulate(codes, tmp_path) == rotate(codes)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
def test_reference_rejects_bad_code():
    with pytest.raises(ValueError):
        rotate([(1, 0x100)])
    with pytest.raises(ValueError):
        rotate([(2, 0x07)])


def test_parse_rejects_short_output():
    with pytest.raises(ValueError):
        parse("cycle 0 sel 07 dout 3\n", 2)


def test_parse_rejects_garbled_output():
    with pytest.raises(ValueError):
        parse("cycle 0 sel x7 dout 3\ncycle 1 sel f8 dout 5\n", 2)
