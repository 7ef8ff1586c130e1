"""The gm cell's schematic benches on a unit of the biquad's first cut, beside the equations."""

from __future__ import annotations

import sys
from pathlib import Path

from cual import cell, gm_ota, ngspice, saturation

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CORNERS = ["tt", "ss", "ff"]
FIGURES = ["gm_us", "gout_us", "leverage", "noise_nv", "idd_ua", "ocm_err_mv", "cm_overshoot_pct",
           "cm_settle_ns", "powerup_fast_us", "sat_margin_mv"]


def probe(design_path: Path, name: str) -> None:
    design = gm_ota.load(design_path)
    bias = cell.read_bias(design_path)
    folder = cell.BUILD / "unit_probe" / name
    spice, _, parameters = cell.write_views(design, folder, bias)
    simulated = cell.run_benches(spice, CORNERS, 2, parameters)
    predicted = cell.predictions(design, CORNERS, bias)

    print(f"{name}: {design_path.relative_to(ROOT)}, IB {bias.nominal * 1e6:.3g} uA")
    print(f"{'figure':18}" + "".join(f"{corner + ' eq':>10}{corner + ' sim':>10}" for corner in CORNERS))
    for figure in FIGURES:
        cells = []
        for corner in CORNERS:
            equation = getattr(predicted[corner], figure, None)
            cells.append(f"{equation:10.4g}" if isinstance(equation, float) else f"{'':10}")
            cells.append(f"{simulated[corner][figure]:10.4g}")
        print(f"{figure:18}" + "".join(cells))

    # the worst devices at ss, from the saturation bench's log
    log = ngspice.RUNS / "gm_ota_saturation_ss" / "deck.log"
    margins = saturation.margins(log, spice, "gm_ota", "xdut")
    worst = sorted((margin.margin_mv, scale, margin.instance) for scale, entries in margins.items()
                   for margin in entries)[:4]
    print("least margins at ss: " + ", ".join(f"{instance} {value:.1f} mV at {scale:g} x bias"
                                              for value, scale, instance in worst))
    print()


if __name__ == "__main__":
    names = sys.argv[1:] or ["first_cut_9d6ce36", "rebuilt"]
    for name in names:
        path = HERE / f"{name}.toml" if name != "rebuilt" else gm_ota.BLOCK / "design.toml"
        probe(path, name)
