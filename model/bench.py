"""Model bench of the bank.

It fits the bank model's delay laws to the extracted lane at one corner and checks the model at one VDDL.
signoff runs it once for each corner, in the run folder, with the corner's SPICE header and netlists. It
simulates the lane at the fit points of each BOOST state and at the check point in one ngspice run, fits the
laws, writes them as gl_bank_model_fit.svh, runs the model in Icarus at the check point and prints
delay_error_pct, the signed error of the edge that is further off. At the check point the lane is taken in the
state that its detector gives there, as in the bank (run again with BOOST low if the detector holds it low), and
the model in the state of its own BOOST trip.
"""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError
from measure.raw import read
from model.edges import lane_delays, model_delays, worst_error
from model.fit import fit_law, include_text

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OSDI = Path("ihp-sg13g2/libs.tech/ngspice/osdi")
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# VDDL points of each law, in volts; the check point comes from the row and must not be one of them
# Below 0.5 V the lane misses edges at ss_cold and sf_cold. The BOOST-low points span the range above the
# BOOST trip, which lies between 0.64 and 0.86 V over the corners, closer together near the trip.
POINTS = {"high": (0.5, 0.55, 0.65, 0.7), "low": (0.7, 0.8, 0.95, 1.2)}

# Input pulses, as the model's bench drives them: IN rises 5 ns in, then toggles every 10 ns, four edges in all
PULSE_DELAY = "5n"
PULSE_EDGE = "100p"
PULSE_WIDTH = "9.9n"
PULSE_PERIOD = "20n"
STOP = 45e-9
STEP_CAP = "1n"

FIT_FILE = "gl_bank_model_fit.svh"


def say(message):
    print(f"model.bench: {message}", flush=True)


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set; signoff sets it for a command bench")
    return value


def raw_name(state, vddl):
    return f"{state}_{vddl:.3f}.raw"


def deck_text(header, netlist, vdd, runs):
    """The ngspice deck: the lane of model/lane_fit.inc, one transient for each (state, VDDL) in runs."""
    pdk = Path(setting("PDK_ROOT"))
    first_state, first_vddl = runs[0]
    lines = [
        "Guelift lane runs for the model fit",
        "",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'ip' / 'gl_bias.sp'}",
        f".include {pdk / CELLS}",
        f".include {ROOT / 'model' / 'lane_fit.inc'}",
        "",
        "* solver",
        "* KLU: the same delays as the default solver here, in two thirds of the time.",
        ".option klu",
        "",
        "* Sources of the VDDL point",
        f"VL vddl 0 {first_vddl}",
        f"VSRC src 0 pulse({first_vddl} 0 {PULSE_DELAY} {PULSE_EDGE} {PULSE_EDGE} {PULSE_WIDTH} {PULSE_PERIOD})",
        f"VBOOST boost_src 0 {vdd if first_state == 'high' else 0}",
        "",
        ".control",
        "* Change the sources and rerun, since alter keeps the parsed circuit",
    ]
    for state, vddl in runs:
        lines += [
            f"echo \"point: BOOST {state}, VDDL {vddl:g} V\"",
            f"alter vl dc={vddl}",
            f"alter @vsrc[pulse] = [ {vddl} 0 {PULSE_DELAY} {PULSE_EDGE} {PULSE_EDGE} {PULSE_WIDTH} {PULSE_PERIOD} ]",
            f"alter vboost dc={vdd if state == 'high' else 0}",
            f"tran 50p {STOP * 1e9:g}n 0 {STEP_CAP}",
            f"write {raw_name(state, vddl)} v(in) v(out) v(vddl) v(vddh) v(valid) v(boost_detector)",
            "destroy",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spice_init():
    """ngspice's start-up file for the run folder: the kit's compiled device models and one thread."""
    pdk = Path(setting("PDK_ROOT"))
    return "set num_threads=1\n" + "".join(f"osdi '{pdk / OSDI / name}'\n" for name in OSDI_MODELS)


def check_log(path):
    """Fail on any error or failure that ngspice reports, since a failed transient leaves a plot to write."""
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no log at {path}")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        lowered = line.lower()
        if "error" in lowered or "failed" in lowered or "timestep too small" in lowered:
            raise MeasureError(f"ngspice reported, line {number} of {path.name}: {line.strip()}")


def read_point(folder, state, vddl):
    """Rise and fall delays in ns of one lane run, after checking that the run is the one asked for."""
    what = f"lane run at VDDL {vddl:g} V, BOOST {state}"
    plot = read(folder / raw_name(state, vddl))
    if plot.time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"{what}: the run ends at {plot.time[-1] * 1e9:g} ns, before {STOP * 1e9:g} ns")
    level = float(np.median(plot.voltage("vddl")))
    if abs(level - vddl) > 1e-3:
        raise MeasureError(f"{what}: the raw file holds VDDL {level:g} V")
    valid, vddh = float(np.min(plot.voltage("valid"))), float(np.median(plot.voltage("vddh")))
    if valid < vddh / 2:
        raise MeasureError(f"{what}: VALID falls to {valid:.3f} V, so the lane's offset is cut")
    return lane_delays(plot, what)


def detector_boost(folder, state, vddl):
    """Whether the detector, whose BOOST output the lane does not use here, holds BOOST high in a lane run."""
    plot = read(folder / raw_name(state, vddl))
    level, vddh = plot.voltage("boost_detector"), float(np.median(plot.voltage("vddh")))
    if np.min(level) > vddh * 0.9:
        return True
    if np.max(level) < vddh * 0.1:
        return False
    raise MeasureError(f"lane run at VDDL {vddl:g} V, BOOST {state}: the detector's BOOST lies between "
                       f"{np.min(level):.3f} and {np.max(level):.3f} V, neither high nor low")


def run_ngspice(folder, vdd, runs, name):
    """Write the deck NAME.sp for the runs (state, VDDL) and run it in the run folder."""
    (folder / ".spiceinit").write_text(spice_init())
    (folder / f"{name}.sp").write_text(deck_text(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), vdd, runs))
    for state, vddl in runs:
        (folder / raw_name(state, vddl)).unlink(missing_ok=True)

    say(f"simulating the lane at {len(runs)} point{'s' if len(runs) > 1 else ''} in {folder / (name + '.sp')}")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    check_log(folder / f"{name}.log")


def simulate_lane(folder, vdd, check):
    """Run the fit points and the check point with BOOST high, and return the delays of each fit point."""
    runs = [("high", v) for v in sorted((*POINTS["high"], check))] + [("low", v) for v in POINTS["low"]]
    run_ngspice(folder, vdd, runs, "lane_fit")
    delays = {}
    for state, vddl in runs:
        if vddl != check:
            delays[(state, vddl)] = read_point(folder, state, vddl)
            say(f"lane, BOOST {state}, VDDL {vddl:g} V: rise {delays[(state, vddl)][0]:.4f} ns, "
                f"fall {delays[(state, vddl)][1]:.4f} ns")
    return delays


def check_state(folder, vdd, check):
    """The detector's BOOST state at the check point; for BOOST low the lane is run again in that state."""
    if detector_boost(folder, "high", check):
        return "high"
    run_ngspice(folder, vdd, [("low", check)], "lane_check")
    if detector_boost(folder, "low", check):
        raise MeasureError(f"the detector's BOOST differs between the two lane runs at VDDL {check:g} V")
    return "low"


def fit_laws(delays):
    """Fit the four laws from the fit points alone."""
    laws = {}
    for state, points in POINTS.items():
        for index, edge in enumerate(("rise", "fall")):
            law = fit_law(points, [delays[(state, v)][index] for v in points])
            laws[(edge, state)] = law
            say(f"fit {edge}, BOOST {state}: t0 {law.t0:.4f} ns, k {law.k:.5f} ns V^2, vt {law.vt:.4f} V, "
                f"rms {law.rms_pct:.2f}% over {' '.join(f'{v:g}' for v in points)} V")
    return laws


def run_model(folder, vddl, vdd):
    """Compile and run the model's delay bench at one VDDL, and return its output."""
    sources = [ROOT / "model" / "gl_bank_model.sv", ROOT / "model" / "gl_bank_model_tb.sv"]
    say(f"running the model in Icarus at VDDL {vddl:g} V, VDDH {vdd:g} V")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "gl_bank_model_tb",
                               "-o", str(folder / "model.vvp"), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise MeasureError(f"iverilog failed on the model:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+vddl={vddl}", f"+vddh={vdd}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "icarus.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model run exited with {done.returncode}; see {folder / 'icarus.log'}")
    return done.stdout


def model_boost(text):
    """The model's BOOST state as its bench reports it at the release."""
    states = [line.split("BOOST")[-1].strip() for line in text.splitlines() if line.startswith("model: VALID at")]
    if len(states) != 1 or states[0] not in ("0", "1"):
        raise MeasureError("the model run does not report one BOOST state at the release")
    return states[0] == "1"


def run(folder, corner, vdd, check):
    if any(abs(check - v) < 1e-6 for points in POINTS.values() for v in points):
        raise MeasureError(f"the check point, VDDL {check:g} V, is one of the fit points")

    # Simulate and fit
    delays = simulate_lane(folder, vdd, check)
    laws = fit_laws(delays)
    (folder / FIT_FILE).write_text(include_text(corner, laws, POINTS))
    say(f"wrote {folder / FIT_FILE}")

    # Take the lane in the detector's BOOST state at the check point
    lane_state = check_state(folder, vdd, check)
    say(f"the detector holds BOOST {lane_state} at VDDL {check:g} V")
    lane = read_point(folder, lane_state, check)

    # Run the model at the check point
    output = run_model(folder, check, vdd)
    model_state = "high" if model_boost(output) else "low"
    model = model_delays(output)

    # Compare
    edge, worst, errors = worst_error(model, lane)
    say(f"at VDDL {check:g} V: lane, BOOST {lane_state}, rise {lane[0]:.4f} ns, fall {lane[1]:.4f} ns; "
        f"model, BOOST {model_state}, rise {model[0]:.4f} ns, fall {model[1]:.4f} ns; the {edge} is further off")
    say(f"model duty distortion at 50 MHz: {(model[1] - model[0]) / 20.0 * 100:.2f} points "
        f"(lane's edges: {(lane[1] - lane[0]) / 20.0 * 100:.2f} points)")
    print(f"lane_rise_ns = {lane[0]:.6g}")
    print(f"lane_fall_ns = {lane[1]:.6g}")
    print(f"model_rise_ns = {model[0]:.6g}")
    print(f"model_fall_ns = {model[1]:.6g}")
    print(f"rise_error_pct = {errors['rise']:.6g}")
    print(f"fall_error_pct = {errors['fall']:.6g}")
    print(f"delay_error_pct = {worst:.6g}", flush=True)


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        if not folder.is_dir():
            raise MeasureError(f"run folder {folder} does not exist")
        corner = setting("SIGNOFF_CORNER")
        vdd = float(setting("SIGNOFF_VDD"))
        check = float(setting("SIGNOFF_VDDL"))
        say(f"corner {corner}, VDDH {vdd:g} V, check at VDDL {check:g} V")
        run(folder, corner, vdd, check)
    except (MeasureError, ValueError, OSError) as error:
        print(f"model.bench: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        say(f"CPU time of the simulators: {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
