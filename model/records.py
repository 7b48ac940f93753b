"""Long records on the model at one corner: every code at every temperature, and the trim
procedure on that table with 200 draws of tester noise."""
import os
import statistics
from pathlib import Path

from benches.macro import corner_temps, tc_limit
from benches.sweep import noisy_readings
from madtrim.trim import N_CODES, TrimError, box_tc_ppm, choose_code
from model import fit, view

TEMP_STEP = 5.0
DRAWS = 200


def trim_draws(table, temps, noise, corner, draws=DRAWS):
    """The trim procedure on the table's coldest and hottest columns with `draws` fixed-seed
    draws of reading noise; returns (code, TC after trim) for each draw."""
    results = []
    for draw in range(1, draws + 1):
        cold, hot = noisy_readings(table, noise, f"{corner} model", draw)
        chosen = choose_code(cold, hot, temps[0], temps[-1], noise)
        results.append((chosen.code, box_tc_ppm(temps, table[chosen.code])))
    return results


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        params, figures, (noise, _, _, _) = fit.fit_corner(run_dir)
    except (fit.FitError, TrimError) as error:
        raise SystemExit(f"records: {error}")
    temps, order = corner_temps(TEMP_STEP)
    osdi = view.compile_model(run_dir, "records")
    try:
        table = view.model_grid(run_dir, osdi, params, temps, order, "records")
        draws = trim_draws(table, temps, noise, corner)
    except TrimError as error:
        raise SystemExit(f"records: {error}")

    (run_dir / "madtrim.model").write_text(
        f"* Madtrim model card, {corner}, fitted by model/fit.py in model/records.py\n"
        f"{view.model_card(params, f'madtrim_{corner}')}\n")
    with open(run_dir / "table.csv", "w") as handle:
        handle.write(f"# Model VREF (V) at {corner}, every code from 0 to 70 C, "
                     f"written by model/records.py\n")
        handle.write("code," + ",".join(f"{temp:g}C" for temp in temps) + "\n")
        for code in range(N_CODES):
            handle.write(f"{code}," + ",".join(f"{value:.6f}" for value in table[code]) + "\n")
    with open(run_dir / "draws.csv", "w") as handle:
        handle.write("draw,code,tc_ppm\n")
        for draw, (code, tc) in enumerate(draws, start=1):
            handle.write(f"{draw},{code},{tc:.3f}\n")

    codes = [code for code, _ in draws]
    tcs = [tc for _, tc in draws]
    best = min(range(N_CODES), key=lambda code: box_tc_ppm(temps, table[code]))
    print(f"reading_noise_uv = {noise * 1e6:.2f}")
    print(f"best_code = {best}")
    print(f"best_tc_ppm = {box_tc_ppm(temps, table[best]):.3f}")
    print(f"code_mean = {statistics.fmean(codes):.3f}")
    print(f"code_sigma = {statistics.pstdev(codes):.3f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"tc_mean_ppm = {statistics.fmean(tcs):.3f}")
    print(f"tc_max_ppm = {max(tcs):.3f}")
    limit = tc_limit()
    print(f"tc_met = {sum(tc <= limit for tc in tcs) / len(tcs):.4f}")
    print(f"fit_mv = {figures['fit_mv']:.4f}")


if __name__ == "__main__":
    main()
