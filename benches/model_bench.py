"""Model bench: fit the Verilog-A model at this corner, then hold it against the transistors."""
import math
import os
from pathlib import Path

from benches.macro import (MID_CODE, by_temperature, circuit, corner_temps, run_deck,
                           start_nodeset, static_pins, template)
from benches.sweep import noisy_readings
from madtrim.trim import N_CODES, TrimError, choose_code
from model import fit, view

T_NOMINAL = fit.T_NOMINAL
ROOT = Path(__file__).resolve().parent.parent
CARDS = ROOT / "runs" / "model"
CARD_STEP = 5.0


def curve(text, name, count):
    try:
        return fit.parse_curve(text, name, count)
    except fit.FitError as error:
        raise SystemExit(f"model: {error}")


def held_out_temps():
    """The temperatures half-way between the fit's, which the fit never saw, and their sweep
    order, which starts at the end nearest the corner's own temperature."""
    temps, order = corner_temps()
    held = [(low + high) / 2 for low, high in zip(temps, temps[1:])]
    return held, held if order[0] == temps[0] else held[::-1]


def worst_difference(measured, modelled):
    """The largest |model - transistors| of two curves at the same temperatures, in V."""
    if not measured or len(measured) != len(modelled):
        raise SystemExit(f"model: {len(measured)} transistor and {len(modelled)} model points")
    differences = [abs(b - a) for a, b in zip(measured, modelled)]
    if not all(math.isfinite(difference) for difference in differences):
        raise SystemExit("model: a non-finite VREF")
    return max(differences)


def compare_at_code(run_dir, osdi, params, code, temps, order, name, about):
    """Transistors and model at one code at temps, swept in `order`; writes NAME.csv and
    returns the worst difference in V."""
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sweep = dict(temp_first=order[0], temp_last=order[-1], temp_step=order[1] - order[0],
                 code=code)

    transistors = circuit(static_pins(code, vdd), vdd, start_nodeset(vdd))
    text = run_deck(run_dir, f"{name}_transistors", template("curve").format(
        what="transistors", circuit=transistors, name="transistors", **sweep), "model")
    measured = by_temperature(curve(text, "transistors", len(temps)), order, temps)
    model = view.circuit(osdi, params, static_pins(code, vdd))
    text = run_deck(run_dir, f"{name}_model", template("curve").format(
        what="model", circuit=model, name="model", **sweep), "model")
    modelled = by_temperature(curve(text, "model", len(temps)), order, temps)

    with open(run_dir / f"{name}.csv", "w") as handle:
        handle.write(f"# {corner}, code={code}, the transistors against {about}\n")
        handle.write("temp_c,vref_transistor_v,vref_model_v\n")
        for temp, a, b in zip(temps, measured, modelled):
            handle.write(f"{temp:g},{a:.7f},{b:.7f}\n")
    return worst_difference(measured, modelled)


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
        held, held_order = held_out_temps()
        error = compare_at_code(run_dir, osdi, params, code, held, held_order, "compare",
                                "the model at temperatures the fit did not use")
        print(f"error_mv = {error * 1e3:.4f}")

        # The committed card of this corner, which the datasheet tabulates, over the whole
        # range at 5 C steps. A card that cannot be read leaves card_error_mv unprinted.
        path = CARDS / corner / "madtrim.model"
        try:
            card = view.read_card(path)
        except view.CardError as error:
            print(f"# no committed card to compare: {error}")
        else:
            temps_card, order_card = corner_temps(CARD_STEP)
            card_error = compare_at_code(run_dir, osdi, card, code, temps_card, order_card,
                                         "card", f"the committed card {path.relative_to(ROOT)}")
            print(f"card_error_mv = {card_error * 1e3:.4f}")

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
