"""Stress file tests"""

from __future__ import annotations

import hashlib
import math
from pathlib import Path

import pytest

from wearpath.kit import InputError
from wearpath.stress import StressModel, parse_lifetime, read_stress

TEST_INPUT = Path(__file__).parent / "cases" / "stress_test.toml"

MODELS = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
]

# One good table, which each bad input below spoils in one place
GOOD = {
    "mechanism": '"NBTI"',
    "a_mV": "0.3",
    "n": "0.25",
    "A_sqrt_mV": "1.0",
    "reference_area_um2": "0.15",
}
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"

# Take the supply of tt_025C_1v80, 1.8 V
SUPPLY_MV = 1800.0


def table(model: str = PFET, **changes: str | None) -> str:
    """Write one model's table, with keys changed, added or (given None) left out."""
    values = dict(GOOD)
    values.update(changes)
    lines = [f"[{model}]"]
    lines += [f"{key} = {value}" for key, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def write(tmp_path: Path, text: str | bytes) -> Path:
    """Write a stress file into the test's folder."""
    path = tmp_path / "stress.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text, encoding="utf-8")
    return path


def refusal(path: Path) -> str:
    """Read a bad stress file and give the one-line message it is refused with."""
    with pytest.raises(InputError) as caught:
        read_stress(path)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "\n" not in message
    assert str(path) in message
    return message


def refused_by(function, *arguments, **options) -> str:
    """Call a function that must refuse its input and give the one-line message."""
    with pytest.raises(InputError) as caught:
        function(*arguments, **options)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "\n" not in message
    return message


def test_reads_the_test_input():
    print("read the CI test input and its five models")
    stress = read_stress(TEST_INPUT)
    assert sorted(stress.models) == MODELS

    # Check the mechanism of each polarity
    for model in MODELS:
        expected = "NBTI" if "pfet" in model else "PBTI"
        assert stress.models[model].mechanism == expected

    # Check the values that the file's comments give
    assert all(law.n == 0.25 for law in stress.models.values())
    assert all(law.a_sqrt_mv == 1.0 for law in stress.models.values())
    assert all(law.reference_area_um2 == 0.15 for law in stress.models.values())
    assert stress.models["sky130_fd_pr__pfet_01v8_hvt"].a_mv == 0.3001
    assert stress.models["sky130_fd_pr__pfet_01v8"].a_mv == 0.3001
    assert stress.models["sky130_fd_pr__pfet_01v8_lvt"].a_mv == 0.6302
    assert stress.models["sky130_fd_pr__nfet_01v8"].a_mv == 0.1
    assert stress.models["sky130_fd_pr__nfet_01v8_lvt"].a_mv == 0.1


def test_test_input_says_it_is_not_sky130_data():
    print("check the test input's first lines say what it is")
    first = TEST_INPUT.read_text(encoding="utf-8").splitlines()[0].lower()
    assert first.startswith("#")
    assert "test input for wearpath's ci" in first
    assert "not sky130 data" in first
    assert "nobody measured" in first


def test_builds_the_dataclass():
    print("check the fields of one model's law")
    stress = read_stress(TEST_INPUT)
    assert stress.path == TEST_INPUT
    assert stress.models[PFET] == StressModel(PFET, "NBTI", 0.3001, 0.25, 1.0, 0.15)


def test_mean_shift_by_hand():
    print("compare mu = a t^n with a hand calculation at pfet_01v8_hvt and 10y")
    stress = read_stress(TEST_INPUT)

    # Work out 10 years as 315 576 000 s, whose fourth root is 133.2834, so
    # mu = 0.3001 * 133.2834 = 40.00 mV. Taking t^(2n) gives 5331 mV, and t in hours 5.164 mV.
    seconds = parse_lifetime("10y")
    assert seconds == 315_576_000
    assert stress.mean_shift_mv(PFET, seconds) == pytest.approx(40.00, abs=0.005)
    assert stress.models[PFET].mean_shift_mv(seconds) == pytest.approx(40.00, abs=0.005)

    # Check the NMOS at the same lifetime: 0.1 * 133.2834 = 13.33 mV
    assert stress.mean_shift_mv(NFET, seconds) == pytest.approx(13.33, abs=0.005)


def test_mean_shift_refuses_unknown_model():
    print("refuse a mean shift for a model the file lacks")
    stress = read_stress(TEST_INPUT)
    with pytest.raises(InputError) as caught:
        stress.mean_shift_mv("nokit", 1.0)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert str(TEST_INPUT) in message
    assert "nokit" in message


@pytest.mark.parametrize("seconds", [0.0, -1.0, float("nan"), float("inf")])
def test_mean_shift_refuses_bad_seconds(seconds):
    print(f"refuse a mean shift at {seconds} s")
    stress = read_stress(TEST_INPUT)
    with pytest.raises(InputError) as caught:
        stress.mean_shift_mv(PFET, seconds)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert PFET in message


def test_require_names_every_missing_model(tmp_path):
    print("refuse, naming them all, the models a file lacks")
    path = write(tmp_path, table(PFET))
    stress = read_stress(path)

    # Accept a list the file covers
    stress.require([PFET])

    # Refuse a list with four models missing
    with pytest.raises(InputError) as caught:
        stress.require(MODELS + ["nokit"])
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "\n" not in message
    assert str(path) in message
    named = message.split("device models ")[1].split(", ")
    assert named == sorted(set(MODELS + ["nokit"]) - {PFET})


def test_sha256_matches_hashlib():
    print("compare the file's hash with hashlib's")
    stress = read_stress(TEST_INPUT)
    assert stress.sha256 == hashlib.sha256(TEST_INPUT.read_bytes()).hexdigest()


def test_refuses_missing_file(tmp_path):
    print("refuse a stress file that does not exist")
    message = refusal(tmp_path / "absent.toml")
    assert "not found" in message


def test_refuses_path_below_a_file(tmp_path):
    print("refuse a stress file whose folder is a file")
    message = refusal(write(tmp_path, table()) / "stress.toml")
    assert "not found" in message


def test_refuses_folder(tmp_path):
    print("refuse a folder given as the stress file")
    message = refusal(tmp_path)
    assert message == f"{tmp_path} is a folder, not a stress file"


def test_refuses_device_file():
    print("refuse a device given as the stress file")
    message = refusal(Path("/dev/null"))
    assert message == "/dev/null is not a regular file, so it is not a stress file"


def test_refuses_garbled_toml(tmp_path):
    print("refuse a file that is not valid TOML")
    path = write(tmp_path, table() + "a_mV = = 0.3\n")
    message = refusal(path)
    assert "not valid TOML" in message


def test_refuses_bytes_that_are_not_utf8(tmp_path):
    print("refuse a file that is not UTF-8")
    path = write(tmp_path, table().encode() + b"# \xff\xfe\n")
    message = refusal(path)
    assert "not valid TOML" in message


def test_refuses_empty_file(tmp_path):
    print("refuse a file with no model")
    path = write(tmp_path, "# nothing here\n")
    message = refusal(path)
    assert "no device model" in message


def test_refuses_top_level_value(tmp_path):
    print("refuse a top-level value that is not a table")
    path = write(tmp_path, "a_mV = 0.3\n" + table())
    message = refusal(path)
    assert "a_mV must be a table" in message


@pytest.mark.parametrize("key", list(GOOD))
def test_refuses_missing_key(tmp_path, key):
    print(f"refuse a table without {key}")
    path = write(tmp_path, table(**{key: None}))
    message = refusal(path)
    assert f"[{PFET}] has no {key}" in message


def test_refuses_unknown_key(tmp_path):
    print("refuse an unknown key")
    path = write(tmp_path, table(a_mv="0.3"))
    message = refusal(path)
    assert f"[{PFET}] has unknown key a_mv" in message


@pytest.mark.parametrize("key", ["a_mV", "n", "A_sqrt_mV", "reference_area_um2"])
@pytest.mark.parametrize("value", ['"0.25"', "true"])
def test_refuses_wrong_type(tmp_path, key, value):
    print(f"refuse {key} = {value}")
    path = write(tmp_path, table(**{key: value}))
    message = refusal(path)
    assert f"[{PFET}] {key} must be a positive number, not {value}" in message


@pytest.mark.parametrize("value", ['"HCI"', '"nbti"', "1"])
def test_refuses_unknown_mechanism(tmp_path, value):
    print(f"refuse mechanism = {value}")
    path = write(tmp_path, table(mechanism=value))
    message = refusal(path)
    assert f"[{PFET}] mechanism must be NBTI or PBTI, not {value}" in message


@pytest.mark.parametrize(
    "model, mechanism, expected",
    [(PFET, "PBTI", "NBTI"), (NFET, "NBTI", "PBTI")],
)
def test_refuses_mechanism_against_polarity(tmp_path, model, mechanism, expected):
    print(f"refuse {mechanism} on {model}")
    path = write(tmp_path, table(model, mechanism=f'"{mechanism}"'))
    message = refusal(path)
    assert f"[{model}] mechanism must be {expected}" in message


def test_accepts_either_mechanism_without_polarity(tmp_path):
    print("accept either mechanism on a model whose name gives no polarity")
    for mechanism in ["NBTI", "PBTI"]:
        path = write(tmp_path, table("nokit", mechanism=f'"{mechanism}"'))
        assert read_stress(path).models["nokit"].mechanism == mechanism


@pytest.mark.parametrize("key", ["a_mV", "n", "A_sqrt_mV", "reference_area_um2"])
@pytest.mark.parametrize("value", ["0", "0.0", "-0.2", "-1"])
def test_refuses_non_positive_number(tmp_path, key, value):
    print(f"refuse {key} = {value}")
    path = write(tmp_path, table(**{key: value}))
    message = refusal(path)
    assert f"[{PFET}] {key} must be a positive number, not {value}" in message


@pytest.mark.parametrize("key", ["a_mV", "n", "A_sqrt_mV", "reference_area_um2"])
@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_refuses_non_finite_number(tmp_path, key, value):
    print(f"refuse {key} = {value}")
    path = write(tmp_path, table(**{key: value}))
    message = refusal(path)
    assert f"[{PFET}] {key} must be a finite positive number, not {value}" in message


def test_accepts_an_integer(tmp_path):
    print("accept a whole number where a number goes")
    path = write(tmp_path, table(A_sqrt_mV="2"))
    assert read_stress(path).models[PFET].a_sqrt_mv == 2.0


@pytest.mark.parametrize(
    "text, seconds",
    [
        ("3600s", 3600.0),
        ("1000h", 3_600_000.0),
        ("1.5e3h", 5_400_000.0),
        ("0.5d", 43_200.0),
        ("2d", 172_800.0),
        ("10y", 315_576_000.0),
        ("1.5y", 47_336_400.0),
        (" 10y ", 315_576_000.0),
    ],
)
def test_lifetime_units(text, seconds):
    print(f"read lifetime {text}")
    assert parse_lifetime(text) == pytest.approx(seconds, rel=1e-15)


def test_lifetime_just_above_zero():
    print("accept a lifetime just above zero")
    assert parse_lifetime("1e-9s") == pytest.approx(1e-9, rel=1e-15)


@pytest.mark.parametrize("text", ["0y", "-1h", "0.0s"])
def test_refuses_lifetime_of_zero_or_less(text):
    print(f"refuse lifetime {text}")
    with pytest.raises(InputError) as caught:
        parse_lifetime(text)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert text in message
    assert "must be above zero" in message


@pytest.mark.parametrize(
    "text, reason",
    [
        ("3600", "has no unit"),
        ("1e5", "has no unit"),
        ("10w", "unknown unit 'w'"),
        ("10years", "unknown unit 'years'"),
        ("1.2.3y", "not a number with a unit"),
        ("y", "not a number with a unit"),
        ("", "not a number with a unit"),
        ("nany", "not finite"),
        ("infy", "not finite"),
        ("1e400s", "not finite"),
    ],
)
def test_refuses_bad_lifetime(text, reason):
    print(f"refuse lifetime '{text}'")
    with pytest.raises(InputError) as caught:
        parse_lifetime(text)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert reason in message


@pytest.mark.parametrize(
    "text, accepted",
    [("10 y", "10y"), ("1.5e3  h", "1.5e3h"), ("10\ty", "10y"), ("3600 s", "3600s")],
)
def test_refuses_space_between_number_and_unit(text, accepted):
    print(f"refuse lifetime {text!r} and show {accepted}")
    message = refused_by(parse_lifetime, text)
    assert message.endswith(f"has a space between number and unit (write it as {accepted})")


@pytest.mark.parametrize(
    "text, character",
    [
        ("\u0661\u0660y", 0x0661),
        ("\u06f1\u06f0y", 0x06F1),
        ("\uff11\uff10y", 0xFF11),
        ("10\uff59", 0xFF59),
        ("1\u0660y", 0x0660),
        ("\u0131nfy", 0x0131),
        ("10\u200by", 0x200B),
    ],
)
def test_refuses_characters_outside_ascii(text, character):
    print(f"refuse lifetime {text!r}, which holds U+{character:04X}")
    message = refused_by(parse_lifetime, text)
    assert f"holds U+{character:04X}, which is not an ASCII digit or letter" in message
    assert "such as 10y" in message


def test_lifetime_message_stays_on_one_line():
    print("refuse lifetime '10\\ny' on one line")
    message = refused_by(parse_lifetime, "10\ny")
    assert "'10\\ny'" in message


def test_mean_shift_refuses_overflow_from_file(tmp_path):
    print("refuse the mean shift of n = 100 at 10y")
    path = write(tmp_path, table(n="100"))
    stress = read_stress(path)
    message = refused_by(stress.mean_shift_mv, PFET, parse_lifetime("10y"))
    assert message == (
        f"{path}: [{PFET}] mean shift a_mV t^n is too large to compute at a lifetime of 3.15576e+08 s "
        "(a_mV = 0.3, n = 100)"
    )


@pytest.mark.parametrize(
    "a_mv, n, seconds, accepted",
    [(1.0, 2.0, 1e154, True), (1.0, 2.0, 1e155, False), (1.0, 1.0, 1e308, True), (2.0, 1.0, 1e308, False)],
)
def test_mean_shift_limit_of_overflow(a_mv, n, seconds, accepted):
    print(f"compute a_mV t^n with a_mV = {a_mv}, n = {n}, t = {seconds:g} s, which must be {'accepted' if accepted else 'refused'}")
    law = StressModel(PFET, "NBTI", a_mv, n, 1.0, 0.15)

    # Accept a shift just below the largest float
    if accepted:
        assert law.mean_shift_mv(seconds) == pytest.approx(a_mv * seconds**n, rel=1e-15)
        return

    # Refuse one past it, from the power or from the product
    message = refused_by(law.mean_shift_mv, seconds)
    assert message.startswith(f"[{PFET}] mean shift a_mV t^n is too large to compute at a lifetime of {seconds:.6g} s")


def test_refuses_shift_above_supply_of_long_lifetime():
    print("refuse the mean shifts of the test input at 1e30y against a supply of 1800 mV")
    stress = read_stress(TEST_INPUT)
    seconds = parse_lifetime("1e30y")

    # Work out the NMOS shift, the first in name order: 0.1 * (3.15576e37 s)^0.25 = 2.37e8 mV
    shift = 0.1 * seconds**0.25
    assert shift == pytest.approx(2.37e8, rel=0.001)
    message = refused_by(stress.require_below, MODELS, seconds, SUPPLY_MV)
    assert message == (
        f"{TEST_INPUT}: [{NFET}] mean shift {shift:.6g} mV at a lifetime of 3.15576e+37 s is not below "
        "the supply of 1800 mV, so no device can carry it"
    )


def test_accepts_shifts_of_ten_years_below_supply():
    print("accept the mean shifts of the test input at 10y against a supply of 1800 mV")
    stress = read_stress(TEST_INPUT)
    seconds = parse_lifetime("10y")
    stress.require_below(MODELS, seconds, SUPPLY_MV)
    assert stress.mean_shift_mv(PFET, seconds, supply_mv=SUPPLY_MV) == pytest.approx(40.00, abs=0.005)


@pytest.mark.parametrize(
    "seconds, accepted",
    [(math.nextafter(SUPPLY_MV, 0.0), True), (SUPPLY_MV, False), (math.nextafter(SUPPLY_MV, math.inf), False)],
)
def test_supply_limit(tmp_path, seconds, accepted):
    print(f"compare a mean shift of {seconds!r} mV with a supply of {SUPPLY_MV} mV")

    # Make the shift equal the lifetime, with a_mV = 1 and n = 1
    stress = read_stress(write(tmp_path, table(a_mV="1.0", n="1")))
    assert stress.mean_shift_mv(PFET, seconds) == seconds

    # Accept a shift just below the supply
    if accepted:
        assert stress.mean_shift_mv(PFET, seconds, supply_mv=SUPPLY_MV) == seconds
        stress.require_below([PFET], seconds, SUPPLY_MV)
        return

    # Refuse one at or just above it, both ways
    for message in (
        refused_by(stress.mean_shift_mv, PFET, seconds, supply_mv=SUPPLY_MV),
        refused_by(stress.require_below, [PFET], seconds, SUPPLY_MV),
    ):
        assert f"[{PFET}] mean shift 1800 mV at a lifetime of 1800 s is not below the supply of 1800 mV" in message


@pytest.mark.parametrize("supply_mv", [0.0, -1800.0, float("nan"), float("inf")])
def test_refuses_bad_supply(supply_mv):
    print(f"refuse a supply of {supply_mv} mV")
    stress = read_stress(TEST_INPUT)
    message = refused_by(stress.require_below, MODELS, parse_lifetime("10y"), supply_mv)
    assert message == f"supply of the mean shift check must be above zero and finite, not {supply_mv} mV"


def test_require_below_names_missing_model():
    print("refuse a supply check for a model the file lacks")
    message = refused_by(read_stress(TEST_INPUT).require_below, [PFET, "nokit"], parse_lifetime("10y"), SUPPLY_MV)
    assert message == f"{TEST_INPUT}: no table for device models nokit"
