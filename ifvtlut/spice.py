"""ngspice runner, output reader and cache

Renders deck templates, runs ngspice in batch mode in the caller's run
folder, reads its binary raw files and printed values, and caches what
ngspice wrote. The cache key is a SHA-256 of the rendered deck, every file
the deck includes, the run folder's .spiceinit and `ngspice -v`. Only
ngspice's own output is cached: every derived number is recomputed by the
current code.

Every run reads the kit's own ngspice init, as the kit and signoff do. Its
lines (`ngbehavior=hsa`, `ng_nomodcheck`) go into the run folder's
.spiceinit, read from $PDK_ROOT when the run is made, then one thread a run.
Without them BSIM4's parameter check clamps A1 and A2 in several pfet bins
and delays move by up to 5 %.
"""
import hashlib
import json
import os
import re
import shutil
import string
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import kit

DECKS = Path(__file__).parent / "decks"
CACHE = Path("build/cache")
# IFVT_CACHE names another cache folder, or turns the cache off with "off"
CACHE_SETTING = "IFVT_CACHE"
THREADS_LINE = "set num_threads=1\n"


class SpiceError(RuntimeError):
    """An ngspice run that failed, printed too little or left a bad cache entry."""


def render(template_name, **values):
    """Fill a deck template from ifvtlut/decks with string.Template."""
    path = DECKS / template_name
    if not path.is_file():
        raise SpiceError(f"deck template missing: {path}")
    try:
        return string.Template(path.read_text()).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"deck template {template_name} needs {missing}") from None


def kit_spinit_path():
    """The kit's own ngspice init file."""
    return kit.kit_root() / "libs.tech" / "ngspice" / "spinit"


def spiceinit_text(path=None):
    """The run folder's .spiceinit: the kit's init lines, then one thread a run."""
    path = Path(path) if path is not None else kit_spinit_path()
    if not path.is_file():
        raise SpiceError(f"kit ngspice init missing: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"kit ngspice init unreadable: {path}: {error}") from None
    # Refuse an init that would not select the kit's compatibility mode
    if not re.search(r"^\s*set\s+ngbehavior\s*=\s*\w+", text, re.MULTILINE):
        raise SpiceError(f"kit ngspice init {path} sets no ngbehavior")
    return text.rstrip("\n") + "\n" + THREADS_LINE


@lru_cache(maxsize=1)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    text = done.stdout + done.stderr
    if "ngspice" not in text:
        raise SpiceError(f"ngspice -v printed no version: {text[:200]!r}")
    return text


_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\"\s]+)\"?", re.IGNORECASE | re.MULTILINE)


@lru_cache(maxsize=256)
def _file_digest(path, mtime_ns, size):
    digest = hashlib.sha256()
    text = Path(path).read_bytes()
    digest.update(text)
    for child in included_files(text.decode("utf-8", "replace"), Path(path).parent):
        digest.update(str(child).encode())
        stat = child.stat()
        digest.update(_file_digest(str(child), stat.st_mtime_ns, stat.st_size).encode())
    return digest.hexdigest()


def included_files(text, base):
    """Files named by .include and .lib lines, resolved against base."""
    found = []
    for match in _INCLUDE.finditer(text):
        name = match.group(2)
        # Skip '.lib tt' section headers, which name no file
        if match.group(1).lower() == "lib" and "/" not in name and "." not in name:
            continue
        path = Path(name) if Path(name).is_absolute() else Path(base) / name
        if not path.is_file():
            raise SpiceError(f"included file missing: {path}")
        found.append(path.resolve())
    return found


def cache_key(deck_text, base=Path("."), init_text=None):
    """SHA-256 of the deck, each file it includes (recursively), the init and ngspice -v."""
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update((init_text if init_text is not None else spiceinit_text()).encode())
    digest.update(deck_text.encode())
    for path in included_files(deck_text, base):
        stat = path.stat()
        digest.update(str(path).encode())
        digest.update(_file_digest(str(path), stat.st_mtime_ns, stat.st_size).encode())
    return digest.hexdigest()


def _sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cache_folder():
    """The cache folder from IFVT_CACHE, build/cache by default, or None when off."""
    setting = os.environ.get(CACHE_SETTING, "")
    if setting == "off":
        return None
    return Path(setting) if setting else CACHE


def run(deck_text, run_dir, outputs=(), cache="default", name="deck"):
    """Run one deck in run_dir and return {file name: path} of its outputs.

    outputs names the files the deck writes (raw files); stdout is always
    kept as '<name>.out'. A cached run is served from the cache folder.
    With the cache off, the paths point into run_dir, and the next run
    there replaces them.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if cache == "default":
        cache = cache_folder()
    init_text = spiceinit_text()
    key = cache_key(deck_text, run_dir, init_text)
    names = list(outputs) + [f"{name}.out"]
    entry = Path(cache) / key[:2] / key if cache is not None else None
    if entry is not None and entry.exists():
        return _read_entry(entry, names)

    # Clear the run folder of an earlier run's files
    for stale in names + [f"{name}.sp"]:
        (run_dir / stale).unlink(missing_ok=True)
    (run_dir / ".spiceinit").write_text(init_text)
    (run_dir / f"{name}.sp").write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, env=env,
                          capture_output=True, text=True, check=False)
    (run_dir / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} on {run_dir / (name + '.sp')}: "
                         f"{_last_lines(done.stdout + done.stderr)}")
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line
              or "doAnalyses: " in line or "Timestep too small" in line]
    if errors:
        raise SpiceError(f"ngspice reported errors on {run_dir / (name + '.sp')}: {errors[:5]}")
    for output in outputs:
        if not (run_dir / output).is_file():
            raise SpiceError(f"ngspice wrote no {output} in {run_dir}")
    if entry is None:
        return {output: run_dir / output for output in names}

    # Store outputs, then the manifest last, so a partial entry has none
    partial = entry.with_name(entry.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    manifest = {}
    for output in names:
        shutil.copyfile(run_dir / output, partial / output)
        manifest[output] = _sha(partial / output)
    (partial / "manifest.json").write_text(json.dumps(manifest, indent=1))
    try:
        partial.rename(entry)
    except OSError:
        # Another worker stored the same run first
        shutil.rmtree(partial, ignore_errors=True)
    # Remove the run folder's copies, which the cache now holds
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)
    return _read_entry(entry, names)


def _last_lines(text, count=8):
    return " | ".join(text.strip().splitlines()[-count:])


def _read_entry(entry, names):
    manifest_path = entry / "manifest.json"
    if not manifest_path.is_file():
        raise SpiceError(f"cache entry {entry} has no manifest (partial); remove it")
    manifest = json.loads(manifest_path.read_text())
    files = {}
    for output in names:
        path = entry / output
        if output not in manifest or not path.is_file():
            raise SpiceError(f"cache entry {entry} lacks {output}")
        if _sha(path) != manifest[output]:
            raise SpiceError(f"cache entry {entry}: {output} does not match its checksum")
        files[output] = path
    return files


def read_raw(path):
    """Read an ngspice binary raw file into a list of plots.

    Each plot is a dict with 'plotname' and 'vectors' ({name: array}).
    """
    try:
        return _read_raw(path)
    except (ValueError, KeyError, IndexError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: raw file unreadable: {error!r}") from None


def _read_raw(path):
    data = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(data):
        header = {}
        variables = []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Binary:") or line.startswith("Values:"):
                mode = line[:-1]
                break
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.index(b"\n", position)
                    words = data[position:end].decode("latin-1").split()
                    position = end + 1
                    variables.append(words[1])
                continue
            if ":" in line:
                key, value = line.split(":", 1)
                header[key.strip()] = value.strip()
        count = len(variables)
        points = int(header["No. Points"])
        if "complex" in header.get("Flags", ""):
            raise SpiceError(f"{path}: complex plots are not read")
        if mode == "Binary":
            size = count * points * 8
            if position + size > len(data):
                raise SpiceError(f"{path}: raw file cut short in plot {header.get('Plotname')}")
            block = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
            position += size
            block = block.reshape(points, count)
        else:
            raise SpiceError(f"{path}: ascii raw files are not read; write binary")
        plots.append({"plotname": header.get("Plotname", ""),
                      "vectors": {name: block[:, index] for index, name in enumerate(variables)}})
        # Skip the newline some writers leave between plots
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise SpiceError(f"{path}: no plot in raw file")
    return plots


_VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()#@:]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def read_values(path, names):
    """Read 'name = number' lines that ngspice printed; every name must appear."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = _VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"{path}: ngspice printed no value for {missing[:8]}"
                         f"{' and more' if len(missing) > 8 else ''}")
    return {name: found[name.lower()] for name in names}
