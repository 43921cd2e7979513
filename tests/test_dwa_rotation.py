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
HELD = re.compile(r"^(reset|release) sel ([0-9a-f]{2}) dout ([0-9a-f])$")


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------
# Reset holds the mid code, four units from unit 0, and the first code after
# it starts at unit 4.
MID_DOUT = 4
MID_SEL = (1 << MID_DOUT) - 1


def rotate(codes):
    """Expected (sel, dout) after each falling edge, from (dwa_en, therm) pairs."""
    pointer = MID_DOUT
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
    """(sel, dout) in reset, at its release and per cycle, from the complete bench output."""
    held = {}
    rows = {}
    for line in text.splitlines():
        match = HELD.match(line.strip())
        if match:
            if match.group(1) in held:
                raise ValueError(f"bench printed the {match.group(1)} state twice")
            held[match.group(1)] = (int(match.group(2), 16), int(match.group(3), 16))
        match = LINE.match(line.strip())
        if match:
            rows[int(match.group(1))] = (int(match.group(2), 16), int(match.group(3), 16))
    if sorted(held) != ["release", "reset"]:
        raise ValueError("bench printed no reset or release state")
    if sorted(rows) != list(range(cycles)):
        raise ValueError(f"bench printed {len(rows)} of {cycles} cycles")
    return [held["reset"], held["release"]], [rows[n] for n in range(cycles)]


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
# Counts 3 5 8 0 7 2 6 1 4, a bubble code of count 3, then 5 2 with DWA_EN low,
# from unit 4 after the mid code of reset.
KNOWN_CODES = [(1, thermometer(k)) for k in (3, 5, 8, 0, 7, 2, 6, 1, 4)] + [(1, 0b00001011)] + \
              [(0, thermometer(k)) for k in (5, 2)]
KNOWN_SEL = [0x70, 0x8F, 0xFF, 0x00, 0xF7, 0x18, 0xE7, 0x08, 0xF0, 0x07, 0xF8, 0x18]
KNOWN_DOUT = [3, 5, 8, 0, 7, 2, 6, 1, 4, 3, 5, 2]
KNOWN_HELD = [(0x0F, 4), (0x0F, 4)]


def test_reference_known_sequence():
    assert rotate(KNOWN_CODES) == list(zip(KNOWN_SEL, KNOWN_DOUT))
    assert [(MID_SEL, MID_DOUT)] * 2 == KNOWN_HELD


def test_rtl_known_sequence(tmp_path):
    assert simulate(KNOWN_CODES, tmp_path) == (KNOWN_HELD, list(zip(KNOWN_SEL, KNOWN_DOUT)))


def test_rtl_random_codes(tmp_path):
    generator = random.Random(20260)
    codes = []
    for _ in range(600):
        therm = thermometer(generator.randint(0, 8))
        if generator.random() < 0.1:
            therm ^= 1 << generator.randint(0, 7)
        codes.append((int(generator.random() < 0.9), therm))
    assert simulate(codes, tmp_path) == (KNOWN_HELD, rotate(codes))


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
def test_reference_rejects_bad_code():
    with pytest.raises(ValueError):
        rotate([(1, 0x100)])
    with pytest.raises(ValueError):
        rotate([(2, 0x07)])


HELD_TEXT = "reset sel 0f dout 4\nrelease sel 0f dout 4\n"


def test_parse_reads_complete_output():
    assert parse(HELD_TEXT + "cycle 0 sel 70 dout 3\ncycle 1 sel 8f dout 5\n", 2) == \
        (KNOWN_HELD, [(0x70, 3), (0x8F, 5)])


def test_parse_rejects_short_output():
    with pytest.raises(ValueError):
        parse(HELD_TEXT + "cycle 0 sel 07 dout 3\n", 2)


def test_parse_rejects_garbled_output():
    with pytest.raises(ValueError):
        parse(HELD_TEXT + "cycle 0 sel x7 dout 3\ncycle 1 sel f8 dout 5\n", 2)


def test_parse_rejects_missing_reset_state():
    with pytest.raises(ValueError):
        parse("release sel 0f dout 4\ncycle 0 sel 70 dout 3\n", 1)
    with pytest.raises(ValueError):
        parse(HELD_TEXT + "reset sel 0f dout 4\ncycle 0 sel 70 dout 3\n", 1)
