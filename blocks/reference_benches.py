import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks import current_reference  # noqa: E402
from blocks.pump_benches import finish  # noqa: E402
from iseo_trim import refmeasure, sim, sizes  # noqa: E402
from iseo_trim.refmeasure import MeasureError  # noqa: E402

TARGET = 2.5e-6          # A, IBIAS that the pump is sized for
STARTUP_CODE = 8


@dataclass
class Job:
    name: str
    bench: str
    corner: sim.Corner
    seed: int = None
    params: dict = field(default_factory=dict)
    folder: Path = None
    log: str = ""
    error: str = None


def run(job, netlist):
    """One ngspice process in its own folder, one thread."""
    job.folder = Path(job.folder).resolve()
    job.folder.mkdir(parents=True, exist_ok=True)
    for stale in job.folder.glob("*.txt"):
        stale.unlink()
    (job.folder / "deck.sp").write_text(sim.deck(sim.BENCHES / job.bench, [netlist], job.corner, job.seed, job.params))
    env = dict(os.environ, **sim.environment(job.folder / "init"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=job.folder, env=env, capture_output=True, text=True,
                          timeout=sim.HANG_GUARD)
    job.log = done.stdout + done.stderr
    (job.folder / "run.log").write_text(job.log)
    if done.returncode != 0:
        job.error = f"{job.name}: ngspice failed, see {job.folder / 'run.log'}"
        return job
    try:
        sim.check(job.log)
    except sim.SimError as error:
        job.error = f"{job.name}: {error}, see {job.folder / 'run.log'}"
    return job


def batch(jobs, netlist, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(job, netlist), jobs))


# MEASURES

def untrimmed_range(base, code, target=TARGET):
    """Currents at a code from which some code 0 to 15 brings IBIAS within half a code of the target."""
    return target * (base + code) / (base + 15.5), target * (base + code) / (base - 0.5)


def startup_figures(job, base, code=STARTUP_CODE):
    printed = sim.figures(job.log, ("dc_ua", "dc_vdd", "supply_ua"))
    # ngspice prints its last iterate when every way to an operating point has failed.
    if abs(printed["dc_vdd"] - job.corner.vdd) > 1e-3:
        raise MeasureError(f"{job.name}: no DC operating point (VDD at {printed['dc_vdd']:g} V)")
    dc = printed["dc_ua"] * 1e-6
    times, currents = refmeasure.read_wrdata(job.folder / "startup.txt", 2)
    low, high = untrimmed_range(base, code)
    return {"dc_ua": dc * 1e6, "supply_ua": printed["supply_ua"], "final_ua": currents[-1] * 1e6,
            "peak_ua": max(currents) * 1e6,
            "settle_us": refmeasure.settle_us(times, currents, dc, low, high)}


def reference_figures(job):
    supplies, line = refmeasure.read_wrdata(job.folder / "line.txt", 2)
    temps, tempco = refmeasure.read_wrdata(job.folder / "tempco.txt", 2)
    return {"tempco_ppm": refmeasure.tempco_ppm(temps, tempco),
            "line_pct_per_v": refmeasure.line_pct_per_v(supplies, line),
            "ibias_095_ua": line[0] * 1e6, "ibias_132_ua": line[-1] * 1e6}


def step_figures(job):
    printed = sim.figures(job.log, ("overshoot_pct", "step_vdd"))
    if abs(printed["step_vdd"] - job.corner.vdd) > 1e-3:
        raise MeasureError(f"{job.name}: no operating point to start from (VDD at {printed['step_vdd']:g} V)")
    return {"overshoot_pct": printed["overshoot_pct"]}


def code_figures(job, base):
    codes, currents = refmeasure.read_wrdata(job.folder / "codes.txt", 2)
    if codes != [float(code) for code in range(16)]:
        raise MeasureError(f"{job.folder / 'codes.txt'}: codes are not 0 to 15 in order")
    mapped = refmeasure.code_map(currents)
    code, outside = mapped.nearest(TARGET)
    if outside:
        raise MeasureError(f"{job.name}: {TARGET * 1e6:g} uA lies outside codes 0 to 15")
    return {"code": code, "step_pct": mapped.step_pct, "worst_step_lsb": mapped.worst_step_lsb,
            "code8_ua": currents[8] * 1e6, "currents_ua": [value * 1e6 for value in currents]}


def measured(job, measure, *args):
    if job.error:
        return None, job.error
    try:
        return measure(job, *args), None
    except (MeasureError, sim.SimError) as error:
        return None, f"{job.name}: {error}"


# REPORT

def corner_table(rows, corners, figures):
    lines = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name, unit in figures:
        cells = []
        for corner in corners:
            value = rows.get(corner, {}).get(name)
            cells.append("failed" if value is None else f"{value:.4g}")
        lines.append(f"| {name} ({unit}) | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def code_table(rows, corners):
    lines = ["| code | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for code in range(16):
        cells = []
        for corner in corners:
            currents = rows.get(corner, {}).get("currents_ua")
            cells.append("failed" if currents is None else f"{currents[code]:.4f}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(current_reference.SIZES))
    parser.add_argument("--netlist", default=str(ROOT / "build/views/current_reference.spice"))
    parser.add_argument("--corners", default=",".join(corner.name for corner in sim.corners()))
    parser.add_argument("--samples", type=int, default=0, help="start-up Monte Carlo samples at slow_cold")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build/reference_benches"))
    args = parser.parse_args()

    out = Path(args.out)
    base = sizes.load(args.sizes).count("dac.base")
    corners = [sim.corner(name) for name in args.corners.split(",")]
    jobs = []
    for corner in corners:
        for bench in ("reference", "reference_startup", "reference_codes", "reference_step"):
            jobs.append(Job(f"{bench}_{corner.name}", f"{bench}.sp", corner, folder=out / f"{bench}_{corner.name}"))
    cold = sim.corner("slow_cold")
    for seed in range(1, args.samples + 1):
        jobs.append(Job(f"startup_mc_{seed}", "reference_startup.sp", cold, seed=seed, folder=out / f"startup_mc_{seed}"))
    batch(jobs, Path(args.netlist).resolve(), args.workers)

    rows, errors = {}, []
    by_name = {job.name: job for job in jobs}
    for corner in corners:
        row = rows.setdefault(corner.name, {})
        for bench, measure, extra in (("reference", reference_figures, ()),
                                      ("reference_startup", startup_figures, (base,)),
                                      ("reference_codes", code_figures, (base,)),
                                      ("reference_step", step_figures, ())):
            values, error = measured(by_name[f"{bench}_{corner.name}"], measure, *extra)
            row.update(values or {})
            if error:
                errors.append(error)
    samples = []
    for seed in range(1, args.samples + 1):
        values, error = measured(by_name[f"startup_mc_{seed}"], startup_figures, base)
        if error:
            errors.append(error)
        else:
            samples.append(values["settle_us"])

    names = [corner.name for corner in corners]
    text = corner_table(rows, names, [("code", "code"), ("code8_ua", "uA"), ("step_pct", "%"),
                                      ("worst_step_lsb", "LSB"), ("tempco_ppm", "ppm/C"),
                                      ("line_pct_per_v", "%/V"), ("ibias_095_ua", "uA"), ("ibias_132_ua", "uA"),
                                      ("dc_ua", "uA"), ("supply_ua", "uA"), ("final_ua", "uA"), ("settle_us", "us"),
                                      ("peak_ua", "uA"), ("overshoot_pct", "%")])
    codes = {name: rows[name]["code"] for name in names if "code" in rows.get(name, {})}
    if "typical" in codes:
        findings = refmeasure.centre_check(codes)
        text += "\ntrim centre: " + ("; ".join(findings) if findings else "typical on 7 or 8, every corner 2 to 13") + "\n"
    text += f"\nIBIAS per code (uA), into 0.3 V, target {TARGET * 1e6:g} uA\n\n" + code_table(rows, names)
    if args.samples:
        text += (f"\nstart-up at slow_cold, {len(samples)} of {args.samples} samples measured: "
                 + (f"worst {max(samples):.3f} us, best {min(samples):.3f} us\n" if samples else "none\n"))
    out.mkdir(parents=True, exist_ok=True)
    finish(out / "table.md", text, errors)


if __name__ == "__main__":
    main()
