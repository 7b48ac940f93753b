"""Readers of the sign-off run folders that the datasheet's plots are drawn from."""
import math
import re
from pathlib import Path
from typing import NamedTuple

from benches.measure import MeasureError, echo_fields, read_wrdata, run_log
from madtrim.trim import N_CODES

CORNERS = ("tt", "slow_cold", "fast_hot")
COMPARE_COLUMNS = ("temp_c", "vref_transistor_v", "vref_model_v")

_FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
_CODE = re.compile(r"\bcode\s*=\s*(?P<value>[^\s,;]+)")
_EXTRACTED = ", extracted by "


class Compare(NamedTuple):
    code: int
    temp_c: list
    transistor_v: list
    model_v: list


class TrimRun(NamedTuple):
    code: int
    crossing: float | None


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: line {number}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {number}: non-finite number {text!r}")
    return value


def _code(value, path):
    if not value.is_integer() or not 0 <= value < N_CODES:
        raise MeasureError(f"{path}: code {value:g} is not one of 0 to {N_CODES - 1}")
    return int(value)


def _rising(values, path):
    if len(values) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError(f"{path}: the first column does not rise strictly")


def run_folder(root, bench, corner):
    """ROOT/spec/BENCH/CORNER, refused when the run is missing."""
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    return folder


def read_compare(path):
    """The model bench's compare.csv: '# ... code=NN' line, header, one row per temperature."""
    lines = [line for line in _read(path).splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path}: the first line must be a '#' comment holding code=NN")
    found = _CODE.findall(lines[0])
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one code=NN on the first line, got {lines[0]!r}")
    code = _code(_number(found[0], path, 1), path)

    if len(lines) < 2:
        raise MeasureError(f"{path}: no header line")
    header = [name.strip() for name in lines[1].split(",")]
    if sorted(header) != sorted(COMPARE_COLUMNS):
        raise MeasureError(f"{path}: header {lines[1]!r}, expected {','.join(COMPARE_COLUMNS)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number}: expected {len(header)} fields, got {len(fields)}")
        for name, field in zip(header, fields):
            columns[name].append(_number(field.strip(), path, number))
    _rising(columns["temp_c"], path)
    return Compare(code, *(columns[name] for name in COMPARE_COLUMNS))


def read_figures(path):
    """Every 'name = number' line of a bench's printout; any other line is refused."""
    figures = {}
    for number, line in enumerate(_read(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = _FIGURE.match(line)
        if not match:
            raise MeasureError(f"{path}: line {number}: not 'name = number': {line!r}")
        if match["name"] in figures:
            raise MeasureError(f"{path}: line {number}: {match['name']} printed twice")
        figures[match["name"]] = _number(match["value"], path, number)
    return figures


def read_trim(folder):
    """Chosen code of one trim run, and the zero crossing of its fit when it has one."""
    path = Path(folder) / "command.log"
    figures = read_figures(path)
    if "code" not in figures:
        raise MeasureError(f"{path}: no code line")
    return TrimRun(_code(figures["code"], path), figures.get("crossing"))


def trim_runs(root, corners=CORNERS):
    """Trim runs by corner and seed, seed 0 being the nominal run in the folder named CORNER."""
    root = Path(root)
    if not root.is_dir():
        raise MeasureError(f"no trim run folder {root}")
    runs = {}
    for corner in corners:
        seeds, prefix = {}, f"{corner}_sample_"
        for folder in root.iterdir():
            name = folder.name
            if name == corner:
                seeds[0] = read_trim(folder)
            elif name.startswith(prefix) and name[len(prefix):].isdigit():
                seeds[int(name[len(prefix):])] = read_trim(folder)
        if 0 not in seeds:
            raise MeasureError(f"no nominal trim run {root / corner}")
        if len(seeds) < 2:
            raise MeasureError(f"no mismatch seeds of {corner} in {root}")
        runs[corner] = dict(sorted(seeds.items()))
    return runs


def read_wave(path):
    """Scale and values of a wrdata file of one vector."""
    scale, (values,) = read_wrdata(path, 1)
    _rising(scale, path)
    return scale, values


def read_spectrum(path):
    """Frequency and density of a wrdata file of one noise spectrum, both positive."""
    frequency, density = read_wave(path)
    if frequency[0] <= 0 or min(density) <= 0:
        raise MeasureError(f"{path}: a frequency or a density is not positive")
    return frequency, density


def case_start(folder, file_name):
    """START of the deck's 'case NAME FILE START' line for FILE, from the run's log."""
    starts = []
    for line in run_log(folder).splitlines():
        fields = echo_fields(line)
        if fields[:1] == ["case"] and len(fields) == 4 and fields[2] == file_name:
            try:
                starts.append(float(fields[3]))
            except ValueError:
                raise MeasureError(f"{folder}/run.log: unreadable case line {line!r}") from None
    if len(starts) != 1:
        raise MeasureError(f"{folder}/run.log: expected one case line for {file_name}, found {len(starts)}")
    return starts[0]


def cell_views(path):
    """Cell name and 'extracted' or 'schematic' for every cell of a run's cells.spice.

    signoff names each cell in a comment line just above its .subckt, with ', extracted by
    TOOL' added for an extracted layout.
    """
    views, previous = {}, ""
    for line in _read(path).splitlines():
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise MeasureError(f"{path}: .subckt line without a name")
            cell = fields[1]
            if previous == f"* {cell}":
                views[cell] = "schematic"
            elif previous.startswith(f"* {cell}{_EXTRACTED}"):
                views[cell] = "extracted"
            else:
                raise MeasureError(f"{path}: no comment line naming the view of {cell}")
        previous = line.strip()
    if not views:
        raise MeasureError(f"{path}: no cells")
    return views


def describe_views(views):
    """Caption of a run's netlists, e.g. 'madtrim_pair and madtrim_load extracted, other cells schematic'."""
    extracted = [cell for cell, view in views.items() if view == "extracted"]
    if not extracted:
        return "every cell schematic"
    names = " and ".join([", ".join(extracted[:-1]), extracted[-1]] if len(extracted) > 1 else extracted)
    if len(extracted) == len(views):
        return f"{names} extracted"
    return f"{names} extracted, other cells schematic"


def run_views(folders):
    """The caption shared by the runs in `folders`; refused when their netlists differ."""
    captions = {describe_views(cell_views(Path(folder) / "cells.spice")) for folder in folders}
    if len(captions) != 1:
        raise MeasureError(f"the runs differ in their netlists: {'; '.join(sorted(captions))}")
    return captions.pop()
