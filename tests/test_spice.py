"""ngspice runner, cache and reader tests"""
import json
import subprocess

import numpy as np
import pytest

from conftest import NFET, ROOT, deck_head, instance, run_deck
from ifvtlut import kit, spice, waveform
from ifvtlut.spice import SpiceError

PROBE = """* cache probe
v1 in 0 dc 1 pulse(0 1 1n 1n 1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 0.1n 20n
write probe.raw v(out) v(in)
op
print v(out)
.endc
.end
"""


@pytest.fixture
def counted(monkeypatch):
    """Count the ngspice runs that spice.run starts."""
    calls = []
    original = subprocess.run

    def run(command, *args, **kwargs):
        if command[:2] == ["ngspice", "-b"]:
            calls.append(command)
        return original(command, *args, **kwargs)
    spice.ngspice_version()
    monkeypatch.setattr(spice.subprocess, "run", run)
    return calls


def entries(cache):
    return sorted(path for path in cache.glob("*/*") if path.is_dir())


def run_probe(deck, tmp_path):
    return spice.run(deck, tmp_path / "run", outputs=("probe.raw",), cache=tmp_path / "cache",
                     name="probe")


# Cache hits and misses

def test_unchanged_deck_hits_and_a_changed_byte_misses(tmp_path, counted):
    cache = tmp_path / "cache"
    first = run_probe(PROBE, tmp_path)
    again = run_probe(PROBE, tmp_path)
    print(f"same deck twice: {len(counted)} ngspice run, {len(entries(cache))} cache entry")
    assert len(counted) == 1 and len(entries(cache)) == 1
    assert again == first

    # Change one byte of the title, which no analysis reads
    changed = PROBE.replace("* cache probe", "* cache probf")
    assert len(changed) == len(PROBE)
    assert spice.cache_key(changed, tmp_path) != spice.cache_key(PROBE, tmp_path)
    run_probe(changed, tmp_path)
    print(f"one byte changed: {len(counted)} ngspice runs, {len(entries(cache))} cache entries")
    assert len(counted) == 2 and len(entries(cache)) == 2


def test_a_changed_byte_in_an_included_file_changes_the_key(tmp_path):
    part = tmp_path / "part.sp"
    part.write_text("r9 a 0 1k\n")
    deck = f'* include probe\n.include "{part}"\nv1 a 0 1\n.end\n'
    before = spice.cache_key(deck, tmp_path)
    # Rewrite at once with the same size, so only the content tells them apart
    part.write_text("r9 a 0 2k\n")
    after = spice.cache_key(deck, tmp_path)
    print(f"included file changed: key {before[:12]} -> {after[:12]}")
    assert before != after


def test_an_entry_without_manifest_raises(tmp_path):
    run_probe(PROBE, tmp_path)
    (entry,) = entries(tmp_path / "cache")
    (entry / "manifest.json").unlink()
    with pytest.raises(SpiceError) as caught:
        run_probe(PROBE, tmp_path)
    print(f"no manifest: {caught.value}")


def test_an_entry_with_a_wrong_checksum_raises(tmp_path):
    run_probe(PROBE, tmp_path)
    (entry,) = entries(tmp_path / "cache")
    manifest = json.loads((entry / "manifest.json").read_text())
    assert set(manifest) == {"probe.raw", "probe.out"}
    with (entry / "probe.raw").open("ab") as handle:
        handle.write(b"\0")
    with pytest.raises(SpiceError) as caught:
        run_probe(PROBE, tmp_path)
    print(f"wrong checksum: {caught.value}")


# Raw and printed values

def test_a_truncated_raw_file_raises(tmp_path):
    files = run_probe(PROBE, tmp_path)
    data = files["probe.raw"].read_bytes()
    plots = spice.read_raw(files["probe.raw"])
    assert len(plots) == 1 and len(plots[0]["vectors"]["time"]) > 10
    body = data.index(b"Binary:\n") + len(b"Binary:\n")
    cuts = {"in the data": len(data) - 100, "just after Binary:": body,
            "inside the header": body // 2, "inside the Binary: line": body - 4}
    failed = []
    for where, cut in cuts.items():
        path = tmp_path / "cut.raw"
        path.write_bytes(data[:cut])
        try:
            spice.read_raw(path)
        except SpiceError as error:
            print(f"raw file cut {where} ({cut} of {len(data)} bytes): {error}")
            continue
        except Exception as error:
            print(f"raw file cut {where} ({cut} of {len(data)} bytes): "
                  f"{type(error).__name__} instead of SpiceError: {error}")
            failed.append(f"{where}: {type(error).__name__}")
            continue
        print(f"raw file cut {where} ({cut} of {len(data)} bytes): read without error")
        failed.append(f"{where}: no error")
    assert not failed, f"truncated raw files that raise no SpiceError: {failed}"


def test_read_values_with_a_missing_name_raises(tmp_path):
    files = run_probe(PROBE, tmp_path)
    assert spice.read_values(files["probe.out"], ["v(out)"])["v(out)"] == pytest.approx(1.0)
    with pytest.raises(SpiceError) as caught:
        spice.read_values(files["probe.out"], ["v(out)", "v(nowhere)"])
    print(f"missing name: {caught.value}")


# Temperature set inside a session

def test_in_session_temperature_matches_a_separate_deck(tmp_path):
    device = [instance(NFET, "x1", "d", "g", "0", "0"), "vd d 0 dc 0.9", "vg g 0 dc 0.9"]
    # Run 25 C first, then reset and set 100 C in the same session
    session = deck_head("Temperature set in the session", 25) + device + [
        ".control", "set num_threads=1", "set filetype=binary",
        "op", "write cool.raw i(vd)",
        "reset", "option temp=100",
        "op", "write hot.raw i(vd)", ".endc", ".end"]
    separate = deck_head("Temperature set by .temp", 100) + device + [
        ".control", "set num_threads=1", "set filetype=binary",
        "op", "write separate.raw i(vd)", ".endc", ".end"]
    files = run_deck("\n".join(session) + "\n", tmp_path, "session", ("cool.raw", "hot.raw"))
    files.update(run_deck("\n".join(separate) + "\n", tmp_path, "separate", ("separate.raw",)))
    current = {name: float(spice.read_raw(files[f"{name}.raw"])[0]["vectors"]["i(vd)"][0])
               for name in ("cool", "hot", "separate")}
    print(f"nfet drain current: 25 C {current['cool']:.9e} A, option temp=100 "
          f"{current['hot']:.9e} A, .temp 100 {current['separate']:.9e} A")
    assert abs(current["hot"] / current["cool"] - 1) > 0.01, "option temp=100 changed nothing"
    assert current["hot"] == pytest.approx(current["separate"], rel=1e-9, abs=0.0)
    assert np.isfinite(list(current.values())).all()


# The kit's own ngspice init

def test_a_run_reads_the_kit_init_and_names_the_hsa_mode(tmp_path):
    files = run_deck(PROBE, tmp_path, "probe", outputs=("probe.raw",))
    text = files["probe.out"].read_text()
    init = (tmp_path / "run" / ".spiceinit").read_text()
    print(f"run folder .spiceinit: {init.strip().splitlines()}")
    assert "Compatibility modes selected: hs a" in text
    assert "No compatibility mode selected" not in text
    assert init.startswith(spice.kit_spinit_path().read_text().rstrip("\n"))
    assert init.rstrip("\n").endswith("set num_threads=1")


def test_a_changed_init_changes_the_cache_key(tmp_path):
    init = spice.spiceinit_text()
    plain = spice.cache_key(PROBE, tmp_path, init)
    changed = spice.cache_key(PROBE, tmp_path, init.replace("hsa", "hs"))
    print(f"key with the kit's init {plain[:12]}, with another mode {changed[:12]}")
    assert plain != changed


def test_a_missing_kit_init_fails_with_its_path(tmp_path, monkeypatch):
    missing = tmp_path / "no_such" / "spinit"
    with pytest.raises(SpiceError, match="kit ngspice init missing: .*no_such/spinit"):
        spice.spiceinit_text(missing)
    # Check that a run stops before ngspice starts
    monkeypatch.setattr(spice, "kit_spinit_path", lambda: missing)
    with pytest.raises(SpiceError, match="missing"):
        spice.run(PROBE, tmp_path / "run", cache=None, name="probe")
    print(f"missing init refused: {missing}")
    assert not (tmp_path / "run" / "probe.out").exists()


@pytest.mark.parametrize("content, message", [
    (b"\xff\xfe set ngbehavior=hsa\n", "unreadable"),
    (b"* an init with no mode\nset ng_nomodcheck\n", "sets no ngbehavior"),
])
def test_a_garbled_kit_init_fails(tmp_path, content, message):
    path = tmp_path / "spinit"
    path.write_bytes(content)
    with pytest.raises(SpiceError, match=message) as caught:
        spice.spiceinit_text(path)
    print(f"garbled init refused: {caught.value}")


def test_kit_init_gives_signoffs_figure_for_the_inv_4_rise_at_ff_n40c_1v76(tmp_path):
    # The point of the old tool row: ifvt_inv_4, input falling in 27.67 ps, 368.8 fF.
    # signoff's deck gives 556.8 ps with the kit's init and 587.6 ps without it.
    corner = kit.parse_corner("ff_n40C_1v76")
    vdd, slew, load, lead = corner.vdd, 27.67e-12, 368.8e-15, 20e-12
    # Take the kit build's edge, whose 20 % to 80 % time the input slew is
    shape = waveform.corner_shape(corner.name, slew_shares=(0.2, 0.8))
    edge = shape.pwl(lead, slew, 0.0, vdd, rising=False)
    lines = deck_head("ifvt_inv_4 rise at ff_n40C_1v76", corner.temp, corner.process) + [
        f'.include "{ROOT / "cells" / "ifvt_inv_4.spice"}"',
        f"vdd vdd 0 {vdd:g}",
        f"vin a 0 pwl(0 {vdd:g} {edge})",
        "x1 a 0 0 vdd vdd y ifvt_inv_4",
        f"c1 y 0 {load:.6g}",
        ".control", "tran 0.1p 3n 0 0.5p",
        f"meas tran rise_delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
        "print rise_delay", ".endc", ".end"]
    files = run_deck("\n".join(lines) + "\n", tmp_path, "inv4")
    text = files["inv4.out"].read_text()
    delay = spice.read_values(files["inv4.out"], ["rise_delay"])["rise_delay"]
    print(f"ifvt_inv_4 rise at ff_n40C_1v76: {delay * 1e12:.1f} ps (kit init 556.8 ps, "
          f"default mode 587.6 ps)")
    assert "Compatibility modes selected: hs a" in text
    assert abs(delay / 556.8e-12 - 1) <= 0.01
    assert abs(delay / 587.6e-12 - 1) > 0.03
