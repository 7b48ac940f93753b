#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model at this corner, then hold it against the transistors."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import view  # noqa: E402
from madtrim.macro import (CIRCUIT, MID_CODE, TOP, by_temperature, corner_temps,  # noqa: E402
                           run_deck, start_nodeset, static_pins)
from madtrim.sweep import noisy_readings  # noqa: E402
from madtrim.trim import N_CODES, TrimError, choose_code  # noqa: E402

COMPARE_STEP = 5.0
T_NOMINAL = fit.T_NOMINAL

# VREF over temperature at one code, printed as 'curve NAME v0 v1 ...'
CURVE_DECK = """Madtrim {what} at code {code}
{circuit}
.control
save v(vref)
dc temp {temp_first:g} {temp_last:g} {temp_step:g}
echo "curve {name} $&v(vref)"
.endc
.end
"""


def curve(text, name, count):
    try:
        return fit.parse_curve(text, name, count)
    except fit.FitError as error:
        raise SystemExit(f"model: {error}")


def compare_at_code(run_dir, osdi, params, code):
    """Transistors and model at one code from the coldest to the hottest temperature in finer
    steps than the fit's; writes compare.csv and returns the worst difference in V."""
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fine, fine_order = corner_temps(COMPARE_STEP)
    sweep = dict(temp_first=fine_order[0], temp_last=fine_order[-1],
                 temp_step=fine_order[1] - fine_order[0], code=code)

    transistors = CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"],
                                 netlist=os.environ["SIGNOFF_NETLIST"], top=TOP, vdd=vdd,
                                 decoder=static_pins(code, vdd), position=0,
                                 nodeset=start_nodeset(vdd))
    text = run_deck(run_dir, "transistors", CURVE_DECK.format(
        what="transistors", circuit=transistors, name="transistors", **sweep), "model")
    measured = by_temperature(curve(text, "transistors", len(fine)), fine_order, fine)
    model = view.circuit(osdi, params, static_pins(code, vdd))
    text = run_deck(run_dir, "model", CURVE_DECK.format(
        what="model", circuit=model, name="model", **sweep), "model")
    modelled = by_temperature(curve(text, "model", len(fine)), fine_order, fine)

    with open(run_dir / "compare.csv", "w") as handle:
        handle.write(f"# {corner}, code={code}, extracted pair and load against the model\n")
        handle.write("temp_c,vref_transistor_v,vref_model_v\n")
        for temp, a, b in zip(fine, measured, modelled):
            handle.write(f"{temp:g},{a:.7f},{b:.7f}\n")
    return max(abs(a - b) for a, b in zip(measured, modelled))


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ["SIGNOFF_SEED"]

    # Fit from the block runs
    try:
        params, figures, (noise, temps, tables, _) = fit.fit_corner(run_dir)
    except (fit.FitError, TrimError) as error:
        raise SystemExit(f"model: {error}")
    (run_dir / "madtrim.model").write_text(
        f"* Madtrim model card, {corner}\n{view.model_card(params)}\n")
    osdi = view.compile_model(run_dir, "model")
    _, order = corner_temps()

    # The code that the trim procedure picks from the tester's readings. Should the procedure
    # refuse them, as it refuses a load whose codes are out of order, there is no trimmed code
    # to compare at: error_mv stays unprinted, so that its row fails, and the fit's figures
    # still show what is wrong.
    try:
        cold, hot = noisy_readings(tables["vref"], noise, corner, seed)
        code = choose_code(cold, hot, temps[0], temps[-1], noise).code
    except TrimError as error:
        print(f"# the trim procedure refused the readings: {error}")
        code = None
    if code is not None:
        print(f"code = {code}")
        error = compare_at_code(run_dir, osdi, params, code)
        print(f"error_mv = {error * 1e3:.4f}")

    # The model at every code and temperature of the load run
    try:
        table = view.model_grid(run_dir, osdi, params, temps, order, "model")
    except TrimError as error:
        raise SystemExit(f"model: {error}")
    error_codes = max(abs(table[key][index] - tables["vref"][key][index])
                      for key in range(N_CODES) for index in range(len(temps)))

    print(f"error_codes_mv = {error_codes * 1e3:.4f}")
    print(f"fit_mv = {figures['fit_mv']:.4f}")
    print(f"weight_error_units = {figures['weight_error_units']:.4f}")
    for bit in range(6):
        print(f"seg{bit}_units = {params[f'seg{bit}']:.4f}")
    print(f"vt0_mv = {params['vt0'] * 1e3:.3f}")
    print(f"kvt_mv = {params['kvt'] * 1e3:.3f}")
    print(f"k2_mv = {params['k2'] * 1e3:.3f}")
    print(f"n = {params['n']:.4f}")
    print(f"isu_na = {params['isu'] * 1e9:.3f}")
    print(f"isu_exp = {params['isu_exp']:.4f}")
    print(f"isu_curv = {params['isu_curv']:.4f}")
    print(f"il_na = {params['il'] * 1e9:.4f}")
    print(f"il_exp = {params['il_exp']:.4f}")
    print(f"il_curv = {params['il_curv']:.4f}")
    print(f"il_vdd_pct = {params['il_vdd'] * 100:.4f}")
    print(f"il_vref_pct = {params['il_vref'] * 100:.4f}")
    print(f"irest_na = {params['irest'] * 1e9:.3f}")
    print(f"ipd_pa = {params['ipd'] * 1e12:.3f}")
    print(f"cout_ff = {params['cout'] * 1e15:.2f}")
    print(f"rout_mohm = {figures['rout_mohm']:.4f}")
    print(f"rout_model_mohm = {fit.output_resistance(params, MID_CODE, T_NOMINAL) / 1e6:.4f}")
    print(f"source_fit_pct = {figures['source_fit_pct']:.4f}")


if __name__ == "__main__":
    main()
