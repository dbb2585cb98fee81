"""Library headers against hd's"""
import re
import tomllib
from pathlib import Path

import pytest

from ifvtlut import kit

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = sorted((ROOT / "liberty").glob("*.lib"))

# Name the header attributes that every own library takes from hd
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
UNITS = ("delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit", "capacitive_load_unit")


class HeaderError(RuntimeError):
    """A library header that lacks an attribute or gives it twice."""


def header_values(path):
    """The header attributes of one Liberty file, read before its first cell."""
    text = Path(path).read_text()
    start = re.search(r"\bcell\s*\(", text)
    if start is None:
        raise HeaderError(f"{path}: no cell group")
    head = re.sub(r"/\*.*?\*/", "", text[:start.start()], flags=re.S)
    values = {}
    for key in THRESHOLDS + UNITS:
        if key == "capacitive_load_unit":
            found = re.findall(r"\bcapacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*\"?(\w+)\"?\s*\)", head)
            found = [(float(scale), unit) for scale, unit in found]
        else:
            found = re.findall(rf"\b{key}\s*:\s*\"?([^\";]+?)\"?\s*;", head)
            found = [float(word) if key in THRESHOLDS else word.strip() for word in found]
        if len(found) != 1:
            raise HeaderError(f"{path}: {key} found {len(found)} times in the header, expected 1")
        values[key] = found[0]
    return values


def ci_libraries():
    """The CI corners' libraries that signoff/ci.toml names."""
    config = tomllib.loads((ROOT / "signoff" / "ci.toml").read_text())
    return [ROOT / path for corner in config["corner"] for path in corner.get("lib", [])]


def differences(path):
    """Header attributes of a library that differ from hd's, as (key, own, hd) rows."""
    hd = header_values(kit.hd_liberty())
    own = header_values(path)
    return [(key, own[key], hd[key]) for key in THRESHOLDS + UNITS if own[key] != hd[key]]


def library_id(path):
    return str(Path(path).relative_to(ROOT))


@pytest.mark.parametrize("path", COMMITTED + ci_libraries(), ids=library_id)
def test_library_header_matches_hd(path):
    assert Path(path).is_file(), f"{path} is missing; build the CI libraries first"
    found = differences(path)
    for key, own, hd in found:
        print(f"{library_id(path)}: {key} {own} against hd's {hd}")
    assert not found


def test_committed_samples_are_read():
    assert len(COMMITTED) == 2


def test_header_reader_finds_hd_thresholds():
    values = header_values(kit.hd_liberty())
    assert values["slew_lower_threshold_pct_rise"] == 20.0
    assert values["slew_upper_threshold_pct_fall"] == 80.0
    assert values["capacitive_load_unit"] == (1.0, "pf")


@pytest.mark.parametrize("change, word", [
    (lambda text: re.sub(r"slew_upper_threshold_pct_rise\s*:[^;]*;", "", text), "found 0 times"),
    (lambda text: text.replace("time_unit", "time_unit : \"1ns\";\n    time_unit", 1), "found 2 times"),
    (lambda text: re.sub(r"\bcell\s*\(", "group (", text), "no cell group"),
])
def test_header_reader_refuses_a_garbled_header(tmp_path, change, word):
    text = kit.hd_liberty().read_text()
    head = text[:text.index("cell (") + 2000]
    path = tmp_path / "garbled.lib"
    path.write_text(change(head))
    with pytest.raises(HeaderError, match=word):
        header_values(path)


def test_differences_name_a_changed_threshold(tmp_path):
    text = kit.hd_liberty().read_text()
    head = text[:text.index("cell (") + 2000]
    path = tmp_path / "changed.lib"
    path.write_text(re.sub(r"slew_lower_threshold_pct_rise\s*:[^;]*;", "slew_lower_threshold_pct_rise : 50.0;", head))
    assert differences(path) == [("slew_lower_threshold_pct_rise", 50.0, 20.0)]
