"""The compiled Verilog-A model in ngspice decks, in place of the transistors."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from madtrim.macro import (FIRST_STEP, SUBSTEPS, by_temperature, decoder, grid_deck,  # noqa: E402
                           run_deck)
from madtrim.sweep import parse_grid_tables  # noqa: E402

SOURCE = ROOT / "model" / "madtrim.va"

# Same supply, pins and load as the transistors' decks
MODEL_CIRCUIT = """.control
pre_osdi {osdi}
.endc
.include {header}

vsup sup 0 {vdd} ac 0
rsup sup vdd 10
rpd 0 pd 1k
vidx idx 0 {position}
{decoder}
ndut vdd 0 vref pd t0 t1 t2 t3 t4 t5 madtrim_fit
xcl vref 0 cap_cmim w=36.5u l=36.5u
{card}
"""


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
    return MODEL_CIRCUIT.format(osdi=osdi, header=os.environ["SIGNOFF_HEADER"],
                                vdd=float(os.environ["SIGNOFF_VDD"]), position=position,
                                decoder=pins, card=model_card(params))


def model_grid(run_dir, osdi, params, temps, order, bench):
    """{code: [VREF per temperature of temps]} of the compiled model, from one nested sweep
    over every code and the temperatures in `order`."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    model = circuit(osdi, params, decoder(vdd), FIRST_STEP * SUBSTEPS)
    text = run_deck(run_dir, "model_grid", grid_deck(model, order, ()), bench)
    table = parse_grid_tables(text, order, SUBSTEPS, FIRST_STEP, ())["vref"]
    return {code: by_temperature(values, order, temps) for code, values in table.items()}
