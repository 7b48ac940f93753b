"""The compiled Verilog-A model in ngspice decks, in place of the transistors."""
import math
import os
import re
import subprocess
from pathlib import Path

from benches.macro import (FIRST_STEP, HARNESS, SUBSTEPS, by_temperature, decoder, grid_deck,
                           run_deck, template)
from benches.sweep import parse_grid_tables

SOURCE = Path(__file__).resolve().parent / "madtrim.va"


def model_card(params, name="madtrim_fit"):
    """The .model line of the fitted parameters."""
    fields = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return f".model {name} madtrim {fields}"


def compile_model(run_dir, bench):
    """Compile model/madtrim.va with OpenVAF into the run folder; returns the OSDI file."""
    osdi = Path(run_dir) / "madtrim.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True,
                            text=True)
    (Path(run_dir) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise SystemExit(f"{bench}: OpenVAF failed, see openvaf.log")
    return osdi


def circuit(osdi, params, pins, position=0):
    """The model's circuit at this corner, its TRIM pins driven by `pins`."""
    return template("model_circuit").format(
        osdi=osdi, header=os.environ["SIGNOFF_HEADER"], harness=HARNESS,
        vdd=float(os.environ["SIGNOFF_VDD"]), position=position, pins=pins,
        card=model_card(params))


def model_grid(run_dir, osdi, params, temps, order, bench):
    """{code: [VREF per temperature of temps]} of the compiled model, from one nested sweep
    over every code and the temperatures in `order`."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    model = circuit(osdi, params, decoder(vdd), FIRST_STEP * SUBSTEPS)
    text = run_deck(run_dir, "model_grid", grid_deck(model, order, ()), bench)
    table = parse_grid_tables(text, order, SUBSTEPS, FIRST_STEP, ())["vref"]
    return {code: by_temperature(values, order, temps) for code, values in table.items()}


class CardError(ValueError):
    """Raised when a model card cannot be read."""


# Pin thresholds and the supply at which the source starts are the model's own and never fitted
UNFITTED = ("vlogic", "vdd_on", "vdd_width")


def model_parameters():
    """The names of the parameters of model/madtrim.va."""
    return re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", SOURCE.read_text(), re.M)


def read_card(path):
    """The parameters of a card written by model/records.py: one '.model NAME madtrim' line
    that sets every fitted parameter of model/madtrim.va once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CardError(f"{path}: {error.strerror}") from None
    models = [line.split() for line in lines if line.lower().startswith(".model")]
    if len(models) != 1:
        raise CardError(f"{path}: {len(models)} .model lines, expected one")
    words = models[0]
    if len(words) < 3 or words[2] != "madtrim":
        raise CardError(f"{path}: not a card of the madtrim model")
    known = model_parameters()
    params = {}
    for field in words[3:]:
        name, separator, value = field.partition("=")
        if not separator or name not in known:
            raise CardError(f"{path}: '{field}' is no parameter of madtrim")
        if name in params:
            raise CardError(f"{path}: {name} is set twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise CardError(f"{path}: unreadable {name} '{value}'") from None
        if not math.isfinite(params[name]):
            raise CardError(f"{path}: {name} is not finite")
    missing = [name for name in known if name not in params and name not in UNFITTED]
    if missing:
        raise CardError(f"{path}: no {', '.join(missing)}")
    return params
