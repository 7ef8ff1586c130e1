"""Noise, supply rejection and drift probes on the gm_ota cell."""

from __future__ import annotations

import math
from pathlib import Path

from cual import ngspice

HERE = Path(__file__).resolve().parent
CELL = HERE.parents[2] / "blocks" / "gm_ota" / "gm_ota.spice"
GM_BENCH = HERE.parents[2] / "benches" / "gm_ota" / "gm.sp"

MISMATCH = ngspice.Corner("mm", "tt_mm", 1.8, 27.0)
HOT = ngspice.Corner("tt125", "tt", 1.8, 125.0)
COLD = ngspice.Corner("tt-40", "tt", 1.8, -40.0)
SAMPLES = 10

# biquad transconductances, uS
GM = 150.0
GM_INPUT = 60.0
GM_DAMPING = 30.0
GM_SS_TUNED = 167.0
NOISE_LIMIT_NV = 60.0

GROUPS = ("pairs", "tails", "fixed", "steered", "resistor", "rest")
LOADS = ("fixed", "steered")


def simulate(deck: Path | str, name: str, corner: ngspice.Corner, seed: int = ngspice.SEED) -> ngspice.Result:
    return ngspice.run(deck, f"second_review_{name}", corner, [CELL], seed=seed)


def seeded(deck: Path, seed: int) -> str:
    # ngspice 45 draws agauss while parsing, before the rndseed that the runner
    # sets in .spiceinit takes hold, so runs with the same seed differ.  The
    # seed goes into the deck as an option instead.
    text = deck.read_text()
    if "\n.end\n" not in text:
        raise ValueError(f"{deck} has no .end line")
    return text.replace("\n.end\n", f"\n.option seed={seed}\n.end\n")


def change_pct(value: float, reference: float) -> float:
    return 100.0 * (value / reference - 1.0)


# case 3, noise

def biquad_factor() -> float:
    """v_n / v_g when Gm_in and Gm_q are unit copies of the integrator cell."""
    return math.sqrt(GM / GM_INPUT
                     + (GM_DAMPING / GM_INPUT) ** 2 * (GM / GM_DAMPING)
                     + 2 * (GM / GM_INPUT) ** 2)


def noise_case() -> None:
    print("case 3: input-referred noise at 10 MHz, nV/rtHz")
    factor = biquad_factor()
    print(f"  biquad factor v_n/v_g with unit-scaled Gm_in and Gm_q: {factor:.3f}")

    for corner in ("tt", "ss"):
        noise = simulate(HERE / "noise.sp", f"noise_{corner}", ngspice.CORNERS[corner])
        gm = simulate(GM_BENCH, f"gm_{corner}", ngspice.CORNERS[corner])
        cell_gm = {5.0: gm["gm_us"], 10.0: gm["gm_double_us"]}

        for index, bias in enumerate(noise.all("ibias_ua")):
            figure = {key: values[index] for key, values in noise.values.items()}
            total = figure["noise_nv"]
            without_loads = math.sqrt(total**2 - sum(figure[f"{group}_nv"] ** 2 for group in LOADS))
            print(f"  {corner} at {bias:g} uA, cell Gm {cell_gm[bias]:.1f} uS: total {total:.2f}")
            for group in GROUPS:
                flicker = figure.get(f"{group}_flicker_nv")
                flicker_text = f", flicker {flicker:.2f}" if flicker is not None else ""
                print(f"    {group:9s} {figure[f'{group}_nv']:6.2f}  {figure[f'{group}_pct']:5.1f} %{flicker_text}")
            print(f"    without the loads {without_loads:.2f}")

            target = GM_SS_TUNED if corner == "ss" else GM
            scale = math.sqrt(cell_gm[bias] / target)
            print(f"    biquad, cell as is:              {factor * total:6.1f}"
                  f"  (without loads {factor * without_loads:.1f})")
            print(f"    biquad, cell scaled to {target:.0f} uS:    {factor * total * scale:6.1f}"
                  f"  (without loads {factor * without_loads * scale:.1f})")
    print(f"  limit {NOISE_LIMIT_NV:g}, so v_g must stay below {NOISE_LIMIT_NV / factor:.1f}")


# case 4, supply rejection

def psrr_case() -> None:
    print("case 4: supply rejection at 1 MHz, integrator")
    print("  run         vod_mv  psrr_db  offset_mv  psrr_nulled_db")
    runs = [("nominal", ngspice.CORNERS["tt"], HERE / "psrr.sp", ngspice.SEED)]
    runs += [(f"seed {seed}", MISMATCH, seeded(HERE / "psrr.sp", seed), seed) for seed in range(1, SAMPLES + 1)]
    for label, corner, deck, seed in runs:
        result = simulate(deck, f"psrr_{label.replace(' ', '')}", corner, seed)
        print(f"  {label:10s} {result['vod_mv']:8.1f} {result['psrr_db']:8.1f}"
              f" {result['offset_mv']:10.3f} {result['psrr_nulled_db']:15.1f}")


# case 5, drift

def drift_case() -> None:
    print("case 5: resistor and unity-gain frequency against temperature, tt")
    resistance = {}
    figures = {}
    for corner in (ngspice.CORNERS["tt"], HOT, COLD):
        resistance[corner.name] = ngspice.run(
            HERE / "resistor.sp", f"second_review_resistor_{corner.name}", corner)["r_ohm"]
        figures[corner.name] = simulate(HERE / "drift.sp", f"drift_{corner.name}", corner)

    # The references in drift.sp are fixed numbers, so a changed cell shows here.
    room = figures["tt"]
    for name in ("ibias_track_ua", "ibias_constant_gm_ua"):
        if abs(room[name] - 5.0) > 0.01:
            raise RuntimeError(f"drift.sp references are stale: {name} = {room[name]:.4f} at 27 C")

    print(f"  R at 27 C {resistance['tt']:.1f} ohm")
    for corner in (HOT, COLD):
        hot = figures[corner.name]
        print(f"  {corner.temp:g} C: R {resistance[corner.name]:.1f} ohm"
              f" ({change_pct(resistance[corner.name], resistance['tt']):+.2f} %)")
        for scheme, bias in (("fixed", None), ("track", "ibias_track_ua"), ("constant_gm", "ibias_constant_gm_ua")):
            ugf = hot[f"ugf_{scheme}_mhz"]
            bias_text = f"bias {hot[bias]:.3f} uA" if bias else "bias 5 uA"
            print(f"    {scheme:12s} {bias_text:16s} ugf {ugf:.3f} MHz"
                  f" ({change_pct(ugf, room[f'ugf_{scheme}_mhz']):+.2f} %)")


def common_mode_case() -> None:
    print("case 1: common mode of the first cut after a 20 mV step of VCM, tt")
    first_cut = HERE / "gm_ota_first_cut.spice"
    result = ngspice.run(HERE / "cm_first_cut.sp", "second_review_cm_first_cut", ngspice.CORNERS["tt"], [first_cut])
    print(f"  swing {result['swing_mv']:.0f} mVpp from 300 to 400 ns, ringing at {result['ring_mhz']:.0f} MHz")
    print("case 1: the cell's common mode after the step with its inputs following VCM")
    for corner in ("tt", "ss", "ff"):
        result = simulate(HERE / "cm_inputs_follow.sp", f"cm_inputs_follow_{corner}", ngspice.CORNERS[corner])
        for bias, before, after, settle in zip((2.5, 5, 10), result.all("ocm_before"), result.all("ocm_after"),
                                               result.all("cm_settle_ns")):
            print(f"  {corner} at {bias:g} uA: moved {1000 * (after - before):+.1f} mV, settled in {settle:.0f} ns")


if __name__ == "__main__":
    common_mode_case()
    noise_case()
    psrr_case()
    drift_case()
