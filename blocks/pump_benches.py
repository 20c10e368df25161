import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks import charge_pump  # noqa: E402
from iseo_trim import sim, sizes, sizing  # noqa: E402

FIGURES = [("updn", "trim_code"), ("updn", "pump_current_ua"), ("updn", "mismatch_pct"), ("updn", "gain_error_pct"),
           ("updn", "up_ua"), ("updn", "dn_ua"), ("ripple", "ripple_mv"), ("ripple", "ripple_lock_mv"),
           ("ripple", "lock_width_ps"), ("supply", "supply_ua"),
           ("charge", "q_up_fc"), ("charge", "q_dn_fc"), ("charge", "charge_up_fc"),
           ("charge", "charge_dn_fc"), ("pulse", "gain_pct"), ("pulse", "equal_width_fc"), ("pulse", "q_up_200_fc"),
           ("pulse", "q_dn_200_fc"), ("acquisition", "park_edge_mv"), ("acquisition", "park_peak_mv"),
           ("acquisition", "park_dc_mv"), ("acquisition", "ibias_disturbance_pct"),
           ("acquisition", "held_swing_pct"), ("acquisition", "charge_error_pct")]


OPERATING = ["leak_na", "v_ibias", "v_pbias", "v_park", "v_ncas", "v_pcas", "nmos_park_v", "pmos_park_v",
             "mn0_vds", "mnc0_vds", "mnc0_vdsat", "mn1_vds", "mn1_vdsat", "mp1_vsd", "mp1_vdsat", "gm_i_mn1", "gm_i_mp1",
             "switch_n_mv", "switch_p_mv"]
STEERED_OPERATING = ["leak_na", "buffer_ua", "v_ibias", "v_pbias", "v_ncas", "v_pcas", "park_mv", "mn1_vds", "mn1_vdsat", "mnc1_vds",
                     "mnc1_vdsat", "steer_n_mv", "park_dn_on_mv", "mn0_vds", "mnc0_vds", "mnc0_vdsat", "mp1_vsd",
                     "mp1_vdsat", "mpc1_vsd", "mpc1_vdsat", "steer_p_mv", "park_up_on_mv", "gm_i_mn1", "gm_i_mp1"]


def table(values, corners, figures):
    lines = ["| figure | " + " | ".join(corner.name for corner in corners) + " |",
             "|---" * (len(corners) + 1) + "|"]
    for bench, name in figures:
        cells = [values.get((bench, corner.name), {}).get(name) for corner in corners]
        lines.append(f"| {bench}.{name} | " + " | ".join("failed" if value is None else f"{value:.4g}"
                                                        for value in cells) + " |")
    return "\n".join(lines) + "\n"


def finish(path, text, errors):
    """Write and print the table; any failed run fails the script."""
    path.write_text(text)
    print(text)
    if errors:
        print("\n".join(errors), file=sys.stderr)
        raise SystemExit(f"{len(errors)} bench runs failed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks/charge_pump.sizes.toml"))
    parser.add_argument("--corners", default="typical,slow_cold,fast_hot")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/benches"))
    args = parser.parse_args()

    corners = [sim.corner(name) for name in args.corners.split(",")]
    if not any(corner.process == "tt" for corner in corners):
        raise SystemExit("the corners must include the typical one")
    sized = sizes.load(args.sizes)
    result = sizing.evaluate(sized, args.out, corners, args.workers, write=charge_pump.write)

    # OPERATING POINTS AND 20 NS PULSES
    steered = charge_pump.design(sized) == "steered"
    operating, names = ("operating_steered", STEERED_OPERATING) if steered else ("operating", OPERATING)
    extra = [("operating", sim.Run(f"operating_{corner.name}", sim.BENCHES / f"{operating}.sp", corner,
                                   wanted=tuple(names))) for corner in corners]
    extra += [("charge_20ns", sim.Run(f"charge_20ns_{corner.name}", sim.BENCHES / "charge.sp", corner,
                                      params={"width": "20n"}, wanted=("q_up_fc", "q_dn_fc"))) for corner in corners]
    sim.batch([run for _, run in extra], [Path(args.out) / "charge_pump.spice"], Path(args.out) / "extra", args.workers)
    values = dict(result.values)
    values.update({(label, run.corner.name): run.values for label, run in extra if not run.error})
    errors = result.errors + [run.error for _, run in extra if run.error]

    text = (table(values, corners, FIGURES) + "\n"
            + table(values, corners, [("charge_20ns", "q_up_fc"), ("charge_20ns", "q_dn_fc")]) + "\n"
            + table(values, corners, [("operating", name) for name in names]))
    finish(Path(args.out) / "table.md", text, errors)


if __name__ == "__main__":
    main()
