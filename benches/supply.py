import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
BENCHES = Path(__file__).resolve().parent
# the model package shares its name with benches/model.py, so this folder leaves the path
sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
sys.path.insert(0, str(ROOT))


def load_loop_bench():
    spec = importlib.util.spec_from_file_location("supply_loop_bench", BENCHES / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_bench = load_loop_bench()
from measure.edges import crossings, edge_times  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.parameters import load as load_parameters  # noqa: E402

SPICE_FILES = ["spice/coil.spice", "spice/vco.spice", "spice/mmd.spice"]
STEP = "5p"
RIPPLE_V = 1e-3
FREQUENCIES = (1e6, 10e6)
F_REF = 150e6
RATIO = 27 + 700 / 2**15
DIVIDER_SHIFT = 0.01

# static runs: the supply moved by +-DELTA, the control held against vss or moved with vdd
DELTA = 0.02
STATIC_STOP = 6e-9
STATIC_FROM = 3e-9

# ripple runs: RIPPLE on the supply from RIPPLE_ON, the filter's nodes released just before
RIPPLE = 0.01
RIPPLE_HZ = 10e6
RELEASE = 3e-9
RIPPLE_ON = 4e-9
# the first half period carries the start of the bias cell and the tail filter, so the fit
# takes the whole period after it, and the first period is printed beside it as a check
RIPPLE_PERIODS = 1.5

REFERENCES = {"vss": 0, "vdd": 1}


class BenchError(Exception):
    pass


def say(text):
    print(text, flush=True)


def replace_cells(cells, replacements):
    # each subcircuit of replacements takes the place of the one of the same name
    for found in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", replacements, re.M | re.S | re.I):
        pattern = rf"^\.subckt\s+{re.escape(found.group(1))}\s.*?^\.ends\b[^\n]*"
        cells, count = re.subn(pattern, lambda _: found.group(0), cells, flags=re.M | re.S | re.I)
        if count != 1:
            raise BenchError(f"{count} subcircuits {found.group(1)} in the cells, where one was expected")
    return cells


class Runner:
    def __init__(self, settings):
        self.folder = Path(settings["SIGNOFF_DIR"])
        self.init = loop_bench.spiceinit()
        self.header = Path(settings["SIGNOFF_HEADER"]).read_text()
        self.cells = Path(settings["SIGNOFF_NETLIST"]).read_text()
        if os.environ.get("SUPPLY_CELLS"):
            self.cells = replace_cells(self.cells, Path(os.environ["SUPPLY_CELLS"]).read_text())
        self.spice = "\n".join((ROOT / path).read_text() for path in SPICE_FILES)

    def deck(self, template, values, text=None):
        title, body = (text or (BENCHES / template).read_text()).split("\n", 1)
        body = re.sub(r"^\.include\s+spice/\S+\s*$", "", body, flags=re.M | re.I)
        for key, value in values.items():
            body = body.replace(f"@{key}@", str(value))
        left = re.findall(r"@\w+@", body)
        if left:
            raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
        return "\n".join([title, self.header, self.cells, self.spice, body])

    def run(self, name, template, values, timeout=1800, text=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / "deck.sp").write_text(self.deck(template, values, text))
        return folder, loop_bench.simulate(folder, name, timeout)


def run_values(fit, supply, control, track, ripple, stop, release):
    values = {"vsup": f"{supply:.5f}", "vc": f"{control:.5f}", "ripple": f"{ripple:.4g}",
              "fripple": f"{RIPPLE_HZ:.6g}", "track": track, "release": f"{release:.6g}",
              "rippleon": f"{RIPPLE_ON:.6g}", "tstop": f"{stop:.6g}", "step": STEP}
    values.update(loop_bench.band_nodes(fit["band"]))
    return values


def tank_edges(runner, name, values):
    folder, _ = runner.run(name, "supply.sp", values)
    data = read_wrdata(folder / "tank.txt")
    if "tank" not in data:
        raise BenchError(f"{name}: no tank column in the record")
    edges = crossings(data["time"], data["tank"], 0.0)
    if edges.size < 20:
        raise BenchError(f"{name}: {edges.size} oscillator periods")
    return edges


def static_frequency(runner, fit, vdd, shift, track):
    # the control follows the supply by track and is held through the whole run
    control = fit["vlock"] + track * shift
    sign = "p" if shift >= 0 else "m"
    name = f"supply_static_{sign}{abs(shift) * 1e3:.0f}mv_{'vdd' if track else 'vss'}"
    values = run_values(fit, vdd + shift, control, track, 0, STATIC_STOP, 1)
    edges = tank_edges(runner, name, values)
    edges = edges[edges > STATIC_FROM]
    if edges.size < 8:
        raise BenchError(f"{name}: {edges.size} periods after {STATIC_FROM * 1e9:.0f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def static_pushing(runner, fit, vdd, track):
    high = static_frequency(runner, fit, vdd, DELTA, track)
    low = static_frequency(runner, fit, vdd, -DELTA, track)
    return (high - low) / (2 * DELTA)


def transfer(runner, fit, track):
    # varactor voltage and tail gate over the supply, the gate against its own value at 10 Hz
    name = f"supply_ac_{'vdd' if track else 'vss'}"
    values = {"vc": f"{fit['vlock']:.5f}", "track": track, **loop_bench.band_nodes(fit["band"])}
    folder, _ = runner.run(name, "supply_ac.sp", values)
    path = folder / "transfer.txt"
    if not path.is_file():
        raise BenchError(f"{name}: transfer.txt was not written")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape != (len(FREQUENCIES), 5) or not np.all(np.isfinite(table)):
        raise BenchError(f"{name}: transfer.txt holds {table.shape} values")
    frequency, varactor, gate = table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]
    if not np.allclose(frequency, FREQUENCIES):
        raise BenchError(f"{name}: transfer.txt is at {frequency} Hz")
    return varactor, gate


def estimate(runner, fit, own, track):
    """Pushing (Hz/V, complex) at each of FREQUENCIES with the filter holding its charge.

    The runs with the control moved exactly with the supply hold the varactor's voltage,
    so what they read (own) is the oscillator's own pushing, which comes from its tail
    current (ib_vco follows vdd). The small-signal run scales that by the tail gate's
    transfer and adds the gain times what the filter lets through to the varactor.
    """
    varactor, gate = transfer(runner, fit, track)
    return own * gate - fit["kvco"] * varactor


def pushing(runner, fit, vdd):
    own = static_pushing(runner, fit, vdd, 1)
    return own, estimate(runner, fit, own, 1)


def spur_dbc(pushing_hz_v, frequency, suppression=1.0):
    return 20 * np.log10(abs(pushing_hz_v) * RIPPLE_V * abs(suppression) / (2 * frequency))


def fm_fit(edges, start, stop):
    # frequency of each period against a line and the ripple's sine and cosine
    middle = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1 / np.diff(edges)
    inside = (middle >= start) & (middle <= stop)
    if np.count_nonzero(inside) < 100:
        raise BenchError(f"too few periods between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    phase = 2 * np.pi * RIPPLE_HZ * (middle[inside] - RIPPLE_ON)
    basis = np.column_stack([np.ones(phase.size), middle[inside] - start, np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, frequency[inside], rcond=None)
    return complex(solution[2], solution[3])


def ripple_pushing(runner, fit, vdd, track):
    period = 1 / RIPPLE_HZ
    stop = RIPPLE_ON + RIPPLE_PERIODS * period
    values = run_values(fit, vdd, fit["vlock"], track, RIPPLE, stop, RELEASE)
    edges = tank_edges(runner, f"supply_ripple_{'vdd' if track else 'vss'}", values)
    late = fm_fit(edges, stop - period, stop) / RIPPLE
    early = fm_fit(edges, RIPPLE_ON, RIPPLE_ON + period) / RIPPLE
    return late, early


def divider_delay(runner, fit, vdd, shift):
    # the model bench's divider deck with its supply moved
    text, count = re.subn(r"^vdd vdd 0 \{vdd\}$", f"vdd vdd 0 {{vdd{shift:+.4f}}}",
                          (BENCHES / "model_divider.sp").read_text(), flags=re.M)
    if count != 1:
        raise BenchError(f"model_divider.sp has {count} supply lines, not one")
    name = f"supply_divider_{'p' if shift >= 0 else 'm'}{abs(shift) * 1e3:.0f}mv"
    # the solver and preset of the model bench's first try
    values = {"vc": f"{fit['vlock']:.5f}", **loop_bench.band_nodes(fit["band"]), "solver": "", "preset": ""}
    folder, _ = runner.run(name, "model_divider.sp", values, text=text)
    data = read_wrdata(folder / "divider.txt")
    fdiv = edge_times(data["time"], data["v(fdiv)"], vdd + shift)
    if fdiv.size < 3:
        raise BenchError(f"{name}: {fdiv.size} divider edges")
    return loop_bench.divider_delay(data, fdiv[1:], vdd + shift)


def divider_sensitivity(runner, fit, vdd):
    high = divider_delay(runner, fit, vdd, DIVIDER_SHIFT)
    low = divider_delay(runner, fit, vdd, -DIVIDER_SHIFT)
    return (high - low) / (2 * DIVIDER_SHIFT)


def output_phase(parameters, frequency, pushing_hz_v, divider_s_v=0.0):
    """Output phase (rad peak, complex) from RIPPLE_V on the supply at frequency.

    The oscillator's frequency deviation integrates to phase and meets the loop's error
    transfer 1 / (1 + G). A divider delay moved by the supply looks to the detector like
    the oscillator's phase and reaches the output through the closed loop.
    """
    loop = Loop(parameters, F_REF, RATIO)
    oscillator = pushing_hz_v * RIPPLE_V / (1j * frequency) * loop.error_transfer(frequency)
    divider = 2 * np.pi * loop.f_vco * divider_s_v * RIPPLE_V * loop.closed_loop(frequency)
    return oscillator, divider


def phase_spur_dbc(phase):
    return 20 * np.log10(abs(phase) / 2)


def given_fit():
    # band, lock voltage and gain of an earlier fit at the same corner, for a comparison run
    text = os.environ.get("SUPPLY_FIT")
    if not text:
        return None
    try:
        band, vlock, kvco = text.split(",")
        return {"band": int(band), "vlock": float(vlock), "kvco": float(kvco) * 1e6}
    except ValueError:
        raise BenchError(f"SUPPLY_FIT must be band,vlock_v,kvco_mhz_v, not {text}") from None


def megahertz(value):
    return f"{value / 1e6:.2f}"


def main():
    settings = loop_bench.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    runner = Runner(settings)
    loop_bench.WORKERS = 1
    fit = given_fit() or loop_bench.fit_oscillator(runner)
    say(f"fit_band = {fit['band']}")
    say(f"fit_vlock_v = {fit['vlock']:.4f}")
    say(f"fit_kvco_mhz_v = {megahertz(fit['kvco'])}")

    runs = os.environ.get("SUPPLY_RUNS", "ripple,divider").split(",")
    unknown = set(runs) - {"ripple", "divider", ""}
    if unknown:
        raise BenchError(f"SUPPLY_RUNS names {', '.join(sorted(unknown))}; it takes ripple and divider")
    say(f"run: static, supply {vdd:.3f} V +- {DELTA * 1e3:.0f} mV, control held against vss or moved with vdd")
    static = {reference: static_pushing(runner, fit, vdd, track) for reference, track in REFERENCES.items()}
    for reference, value in static.items():
        say(f"static_{reference}_mhz_v = {megahertz(value)}")

    say("run: pushing from the static runs and the small-signal transfers, open-loop spur from 1 mV")
    estimates = {}
    for reference, track in REFERENCES.items():
        estimates[reference] = estimate(runner, fit, static["vdd"], track)
        for frequency, value in zip(FREQUENCIES, estimates[reference]):
            label = f"{reference}_{frequency / 1e6:.0f}mhz"
            say(f"estimate_{label}_mhz_v = {megahertz(abs(value))}")
            say(f"estimate_{label}_phase_deg = {np.degrees(np.angle(value)):.1f}")
            say(f"estimate_{label}_open_loop_spur_dbc = {spur_dbc(value, frequency):.1f}")

    if "ripple" in runs:
        say(f"run: {RIPPLE * 1e3:.0f} mV at {RIPPLE_HZ / 1e6:.0f} MHz on the supply, filter holding its charge")
        for reference, track in REFERENCES.items():
            late, early = ripple_pushing(runner, fit, vdd, track)
            say(f"ripple_{reference}_mhz_v = {megahertz(abs(late))}")
            say(f"ripple_{reference}_phase_deg = {np.degrees(np.angle(late)):.1f}")
            say(f"ripple_{reference}_first_period_mhz_v = {megahertz(abs(early))}")
            say(f"ripple_{reference}_open_loop_spur_dbc = {spur_dbc(late, RIPPLE_HZ):.1f}")

    divider = 0.0
    if "divider" in runs:
        say(f"run: divider deck of the model bench at {vdd:.3f} V +- {DIVIDER_SHIFT * 1e3:.0f} mV")
        divider = divider_sensitivity(runner, fit, vdd)
        say(f"divider_delay_ps_mv = {divider * 1e9:.3f}")

    # the loop's transfers come from the model bench's parameter file of the same corner
    parameters_file = os.environ.get("SUPPLY_MODEL_PARAMETERS")
    if not parameters_file:
        say("SUPPLY_MODEL_PARAMETERS not set: no spur through the loop")
        return
    parameters = load_parameters(parameters_file)
    if parameters["corner"] != settings["SIGNOFF_CORNER"]:
        raise BenchError(f"{parameters_file} is of corner {parameters['corner']}, not {settings['SIGNOFF_CORNER']}")
    say(f"run: spur from {RIPPLE_V * 1e3:.0f} mV on the supply through the loop of {parameters_file}")
    for reference in REFERENCES:
        for frequency, value in zip(FREQUENCIES, estimates[reference]):
            oscillator, through_divider = output_phase(parameters, frequency, value, divider)
            label = f"{reference}_{frequency / 1e6:.0f}mhz"
            say(f"spur_oscillator_{label}_dbc = {phase_spur_dbc(oscillator):.1f}")
            if "divider" in runs:
                say(f"spur_divider_{label}_dbc = {phase_spur_dbc(through_divider):.1f}")
                say(f"spur_{label}_dbc = {phase_spur_dbc(oscillator + through_divider):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop_bench.BenchError, ValueError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
