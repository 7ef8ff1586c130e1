"""The `cual` command."""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import bias_trim, biquad, cell, coils, gm_ota, gmid, ngspice, sizing, spirals, target
from .layout import floorplan, tiles

CORNERS = ["tt", "ss", "ff"]
CHECK_BENCHES = ["trim", "noise", "thd"]


def command_gmid(arguments) -> int:
    for path in gmid.generate_all():
        print(f"wrote {path}")
    return 0


def command_cell(arguments) -> int:
    design, bias = cell.size(arguments.first_cut)
    path = gm_ota.BLOCK / "design.toml"
    path.write_text(cell.design_text(design, bias, arguments.first_cut))
    print(f"wrote {path}")
    return 0


def command_bias(arguments) -> int:
    design = bias_trim.size(arguments.first_cut)
    bias_trim.BLOCK.mkdir(parents=True, exist_ok=True)
    path = bias_trim.BLOCK / "design.toml"
    path.write_text(bias_trim.design_text(design))
    print(f"wrote {path}")
    design = bias_trim.load(path)
    for path in bias_trim.write_views(design, bias_trim.BLOCK):
        print(f"wrote {path}")
    bias_trim.ROWS.write_text(bias_trim.rows(design))
    print(f"wrote {bias_trim.ROWS}")
    print()
    print(f"core: {design.core_ratio} to 1, {design.resistors} resistors of l {design.resistor_l} um; "
          f"trim: {design.fingers[0]} to {design.fingers[-1]} fingers, {design.fingers[design.tuned_code]} "
          f"at code {design.tuned_code}")
    print(bias_trim.prediction_table(design))
    return 0


def command_biquad(arguments) -> int:
    for path in biquad.write_views(biquad.BLOCK):
        print(f"wrote {path}")
    return 0


def command_check(arguments) -> int:
    # sign-off judges the rows; this only runs its benches on the schematic, one corner at a time
    failed = []
    for corner in arguments.corners.split(","):
        out = cell.BUILD / "check" / corner
        command = ["signoff", "sim", "signoff/biquad.toml", *CHECK_BENCHES, "--schematic", "--corner", corner,
                   "--samples", "0", "--out", str(out)]
        print("$ " + " ".join(command), flush=True)
        if subprocess.run(command, cwd=cell.PROJECT).returncode != 0:
            failed.append(corner)
        else:
            print(f"table: {out / 'spec' / 'table.md'}", flush=True)
    if failed:
        print(f"cual check: signoff sim failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def command_rows(arguments) -> int:
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell.rows_text(cell.predictions(gm_ota.load(), CORNERS, cell.read_bias())))
    print(f"wrote {path}")
    return 0


def command_datasheet(arguments) -> int:
    values = cell.read_signoff_values(cell.SIGNOFF_VALUES)
    path = Path(arguments.out)
    path.write_text(cell.figures_text(values, arguments.made_by))
    print(f"wrote {path}")
    return 0


def command_views(arguments) -> int:
    for path in cell.write_views(gm_ota.load(), Path(arguments.out)):
        print(f"wrote {path}")
    return 0


def command_build(arguments) -> int:
    design = gm_ota.load()
    folder = cell.BUILD / "gm_ota"
    for path in cell.write_views(design, folder):
        print(f"wrote {path}")
    rows = folder / "gm_ota.rows.toml"
    rows.write_text(cell.rows_text(cell.predictions(design, CORNERS, cell.read_bias())))
    print(f"wrote {rows}")
    gds = gm_ota.build_gds(design, cell.BUILD / "gds")
    print(f"wrote {gds}")
    bias = bias_trim.load()
    folder = cell.BUILD / bias_trim.CELL
    for path in bias_trim.write_views(bias, folder):
        print(f"wrote {path}")
    rows = folder / bias_trim.ROWS.name
    rows.write_text(bias_trim.rows(bias))
    print(f"wrote {rows}")
    gds = bias_trim.build_gds(bias, cell.BUILD / "gds")
    print(f"wrote {gds}")
    for path in biquad.write_views(cell.BUILD / biquad.CELL):
        print(f"wrote {path}")
    for path in tiles.write_tiles(biquad.schematic(), cell.BUILD / biquad.CELL, cell.BUILD / "gds"):
        print(f"wrote {path}")
    for path in gmid.generate_all(cell.BUILD / "data"):
        print(f"wrote {path}")
    return 0


def characterise(workers: int) -> None:
    design = gm_ota.load()
    spice, _, parameters = cell.write_views(design, cell.BUILD / "gm_ota")
    simulated = cell.run_benches(spice, CORNERS, workers, parameters)
    print(cell.format_table(simulated, cell.predictions(design, CORNERS, cell.read_bias())))


def command_benches(arguments) -> int:
    characterise(arguments.jobs)
    return 0


def command_run(arguments) -> int:
    command_cell(arguments)
    design = gm_ota.load()
    for path in cell.write_views(design, gm_ota.BLOCK):
        print(f"wrote {path}")
    gds = gm_ota.build_gds(design, cell.BUILD / "gds")
    print(f"wrote {gds}")
    print()
    print("gm_ota at tt, ss and ff ('eq' from the design equations, 'sim' from the schematic benches):")
    characterise(arguments.jobs)
    print()
    print("The biquad is not built yet: this run sizes, draws and characterises its gm cell alone.")
    return 0


def command_floorplan(arguments) -> int:
    schematic = Path(arguments.schematic).read_text()
    budget = floorplan.block_plan(schematic, None)
    drawn = floorplan.block_plan(schematic, sizing.BIAS_TRIM_BOX)
    print(f"The biquad's floorplan from {arguments.schematic}, the bias cell at its budget of "
          f"{floorplan.BIAS_BUDGET:,.0f} um2 (um):")
    print(floorplan.table(budget))
    print()
    met = floorplan.within(budget)
    width, height = sizing.BIAS_TRIM_BOX
    print(f"planned box, bias cell at its budget: {budget.width:.3f} x {budget.height:.3f} um, "
          f"{budget.area:,.0f} um2 against {floorplan.PLAN_BUDGET:,.0f} um2, {'met' if met else 'MISSED'}")
    print(f"planned box, bias cell as drawn ({width} x {height} um): {drawn.width:.3f} x {drawn.height:.3f} um, "
          f"{drawn.area:,.0f} um2")
    print(f"tiles alone, bias cell at its budget: {budget.tiles_width:.3f} x {budget.tiles_height:.3f} um, "
          f"{budget.tiles_area:,.0f} um2, without the ring and the nets between columns")
    return 0 if met else 1


def command_spirals(arguments) -> int:
    f0 = cell.target_number(arguments.target, "f0_hz")
    q = cell.target_number(arguments.target, "q")
    figures, rows, boxes = spirals.study(f0, q, arguments.models)
    print("The kit's spiral models, port a driven, b and sub grounded, ct open:")
    print(spirals.figure_table(figures))
    print()
    print(f"Each model resonated at {f0 / 1e6:g} MHz with cap_mim_m3_1 ({arguments.target}):")
    print(spirals.choice_table(rows, f0, q))
    if arguments.rst:
        path = Path(arguments.rst)
        path.write_text(spirals.rst_text(figures, rows, boxes, f0, q, arguments.made_by))
        print(f"wrote {path}")
    if arguments.published:
        comparisons = spirals.compare(figures, spirals.read_published(arguments.published))
        missed = [item for item in comparisons if not item.met]
        print()
        print(f"Against the published figures ({arguments.published}):")
        print(spirals.comparison_table(comparisons))
        if missed:
            print(f"{len(missed)} of {len(comparisons)} published figures not reproduced")
            return 1
    return 0


def trim_text(choices: list[sizing.TrimChoice]) -> str:
    lines = [f"{'trim':13}{'span ss':>9}{'span tt':>9}{'span ff':>9}{'worst step':>12}  outcome"]
    for item in choices:
        if item.levels is None:
            lines.append(f"{item.kind:13}{'':39}  not sized: {item.why}")
            continue
        spans = {corner.corner: corner.f0[-1] / corner.f0[0] for corner in item.corners}
        worst = max(corner.step_max for corner in item.corners)
        outcome = "meets every step" if item.met else "; ".join(item.misses)
        lines.append(f"{item.kind:13}" + "".join(f"{spans.get(corner, float('nan')):9.3f}" for corner in ("ss", "tt", "ff"))
                     + f"{worst * 100:11.2f}%  {outcome}")
    return "\n".join(lines)


def command_size(arguments) -> int:
    if not arguments.first_cut:
        print("cual size: only --first-cut is built; the optimiser is not written yet", file=sys.stderr)
        return 2
    try:
        wanted = target.load(arguments.target)
    except target.TargetError as error:
        print(f"cual size: {error}", file=sys.stderr)
        return 2
    if arguments.choice is not None:
        try:
            picked = sizing.recorded_choice(arguments.choice)
            attempted = sizing.recorded_attempt(arguments.choice)
        except sizing.SizingError as error:
            print(f"cual size: {error}", file=sys.stderr)
            return 2
    limits = sizing.read_limits()

    # the search, or the choices a design point records
    if arguments.choice is None:
        best = {}
        for arrangement in sizing.ARRANGEMENTS:
            scored, failed = sizing.search(wanted, arrangement, arguments.jobs, limits)
            best[arrangement] = scored[0]
            worst = sizing.worst_electrical(scored[0][1])
            print(f"{arrangement}: {len(scored)} points sized, {len(failed)} could not be; best worst row other "
                  f"than area {worst.name} at {worst.corner}, {worst.value:.4g} {worst.unit} "
                  f"({worst.relative:+.1%} of its limit)")
        chosen = min(sizing.ARRANGEMENTS, key=lambda name: sizing.ranking(best[name][1]))
        other = next(name for name in sizing.ARRANGEMENTS if name != chosen)
        found = sizing.first_cut(best[chosen][0], wanted, limits)
        attempt = sizing.first_cut(best[other][0], wanted, limits)
    else:
        print(f"no search: the choice and the attempt recorded in {arguments.choice}")
        found = sizing.first_cut(picked, wanted, limits)
        attempt = sizing.first_cut(attempted, wanted, limits)

    print()
    print(f"Chosen: {found.choice.arrangement}, {found.choice}")
    print()
    print("Predicted rows at each corner's tuned code (margin in brackets, in the row's unit):")
    print(sizing.table_text(found))
    print()
    print("The unit transconductor at each corner's tuned code:")
    print(sizing.operating_text(found))
    print()
    print("Input-referred noise at f0 by device group, nV/rtHz (the groups add in power):")
    print(sizing.noise_text(found))
    print()
    print("The three trims at the chosen point, each sized for 4.5 % steps:")
    print(trim_text(sizing.trim_choices(found.model, wanted.f0_hz)))
    print()
    print(f"The best point of the other arrangement, {attempt.choice.arrangement}, {attempt.choice}:")
    print(sizing.table_text(attempt))
    print()
    print(sizing.operating_text(attempt))
    print()
    print(sizing.noise_text(attempt))
    command = f"cual size {arguments.target} --first-cut"
    if arguments.choice is not None:
        command += f" --choice {arguments.choice}"
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizing.design_text(found, (attempt.choice, attempt.rows), command))
    print()
    print(f"wrote {out}")
    misses = [row for row in found.rows if not row.met]
    if misses:
        print(f"{len(misses)} of {len(found.rows)} rows miss, so cual size exits 1:")
        for row in misses:
            print(f"  {row.name} at {row.corner}: {row.value:.5g} {row.unit} against "
                  f"{sizing.limit_text(row)} {row.unit}".rstrip())
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="cual", description="Active inductor substitutes for SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)
    jobs = max(1, os.cpu_count() or 1)

    commands.add_parser("gmid", help="make the gm/Id, resistor and capacitor tables").set_defaults(run=command_gmid)

    cell_command = commands.add_parser("cell", help="write the gm cell's design point from the biquad's first cut")
    cell_command.add_argument("--first-cut", dest="first_cut", type=Path, default=cell.FIRST_CUT)
    cell_command.set_defaults(run=command_cell)

    bias = commands.add_parser("bias", help="write the bias cell's design point, views and rows from the first cut")
    bias.add_argument("--first-cut", default=str(bias_trim.FIRST_CUT))
    bias.set_defaults(run=command_bias)
    commands.add_parser("biquad", help="write the biquad's schematic from its first cut and its cells").set_defaults(
        run=command_biquad)
    checking = commands.add_parser("check", help="print the biquad's trim, noise and THD figures on its schematic "
                                   "through signoff sim, one corner at a time")
    checking.add_argument("--corners", default="tt,ss,ff")
    checking.set_defaults(run=command_check)
    rows = commands.add_parser("rows", help="write the cell's sign-off rows from the equations")
    rows.add_argument("--out", default=str(cell.ROWS))
    rows.set_defaults(run=command_rows)

    datasheet = commands.add_parser("datasheet", help="write the cell's figures from the last sign-off run")
    datasheet.add_argument("--made-by", dest="made_by", required=True, help="the command and commit that made the figures")
    datasheet.add_argument("--out", default=str(cell.FIGURES_DOC))
    datasheet.set_defaults(run=command_datasheet)

    views = commands.add_parser("views", help="write the cell's netlist and Magic script")
    views.add_argument("--out", default=str(gm_ota.BLOCK))
    views.set_defaults(run=command_views)

    commands.add_parser("build", help="write the cell's views and GDS under build/").set_defaults(run=command_build)

    benches = commands.add_parser("benches", help="characterise the cell at tt, ss and ff")
    benches.add_argument("--jobs", type=int, default=jobs)
    benches.set_defaults(run=command_benches)

    run = commands.add_parser("run", help="size, draw and characterise the gm cell from the biquad's first cut")
    run.add_argument("--first-cut", dest="first_cut", type=Path, default=cell.FIRST_CUT)
    run.add_argument("--jobs", type=int, default=jobs)
    run.set_defaults(run=command_run)

    plan = commands.add_parser("floorplan", help="place the biquad's tiles in columns and print the planned box")
    plan.add_argument("--schematic", default=str(biquad.BLOCK / "biquad.spice"))
    plan.set_defaults(run=command_floorplan)

    study = commands.add_parser("spirals", help="characterise the kit's spiral inductors and resonate them at a target")
    study.add_argument("target", type=Path, nargs="?", default=Path("targets/bpf_10mhz.toml"))
    study.add_argument("--models", type=Path, help="folder of the spiral model files (default: the kit's)")
    study.add_argument("--published", type=Path, help="published figures to compare, exit 1 on a miss")
    study.add_argument("--rst", help="also write the figures as reStructuredText tables to this file")
    study.add_argument("--made-by", dest="made_by", default="an unnamed run", help="the command and commit for --rst")
    study.set_defaults(run=command_spirals)

    size = commands.add_parser("size", help="size the biquad for a target")
    size.add_argument("target", type=Path)
    size.add_argument("--first-cut", dest="first_cut", action="store_true",
                      help="from the design equations and the tables alone")
    size.add_argument("--jobs", type=int, default=jobs)
    size.add_argument("--choice", type=Path, default=None,
                      help="re-evaluate the choice and the attempt that this design point records, without the search")
    size.add_argument("--out", default=str(sizing.BLOCK / "design.toml"))
    size.set_defaults(run=command_size)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ngspice.SimulationError, gm_ota.DesignError, gm_ota.LayoutError, gmid.TableError, cell.TargetError,
            spirals.SpiralError, coils.CoilError, sizing.SizingError, floorplan.PlanError,
            FileNotFoundError, ValueError) as error:
        print(f"cual: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
