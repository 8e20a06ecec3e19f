import hashlib
import importlib.util
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
BENCHES = Path(__file__).resolve().parent
# this script shares its name with the model package, so its own folder leaves the path
sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
sys.path.insert(0, str(ROOT))


def load_loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", BENCHES / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_supply_bench():
    spec = importlib.util.spec_from_file_location("supply_bench", BENCHES / "supply.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_bench = load_loop_bench()
from measure.edges import crossings, edge_times  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model import figures as model_figures  # noqa: E402
from model.parameters import LAYOUT, check_group, check_parameters, save as save_parameters  # noqa: E402
from model.step import step_response as model_step_response  # noqa: E402

supply_bench = load_supply_bench()

F_REF = 150e6
T_REF = 1 / F_REF
F_VCO = (27 + 700 / 2**15) * F_REF
WORKERS = int(os.environ.get("MODEL_WORKERS", "3"))
SPICE_FILES = ["spice/coil.spice", "spice/vco.spice", "spice/mmd.spice"]

# charge sweeps: lags in ns, each held for one reference cycle
BLEED_LAGS = np.round(np.arange(-0.6, 2.401, 0.15), 3)
NO_BLEED_LAGS = np.round(np.arange(-0.6, 0.901, 0.15), 3)
WARM_CYCLES = 3
# Each cycle's charge is taken from 2 ns before its reference edge to 2 ns before
# the next one. With fdiv high for 1.5 ns, no edge of ref, fdiv or the pump pulse
# falls within 0.7 ns of that boundary at any lag of the sweep.
WINDOW_LEAD = 2e-9
DIVIDER_HIGH = 1.5e-9
REF_FIRST = 1e-9

# oscillator kicks
KICKS = 20
KICK_SPACING = 5
KICK_CHARGE = 30e-15
KICK_WIDTH = 20e-12
KICK_START = 3.5e-9
TANK_POINTS = 8

# pfd flops (up, down) and bleed enable of each pump state in the noise runs
PUMP_STATES = {"bleed": (0, 0, 1), "up": (1, 0, 0), "down": (0, 1, 0), "off": (0, 0, 0)}
# The preset run holds the flops by the deck's .ic through a transient's operating point,
# which every stepping method keeps, lets them run free for 2 ns and writes every vector there.
# Its step limit is given, since ngspice's default is a fiftieth of the 50 ps written (1 ps).
PRESET_CONTROL = """.control
tran 10p 2n 1.95n 10p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata preset.txt all
.endc"""


class BenchError(Exception):
    pass


def say(text):
    print(text, flush=True)


class Runner:
    def __init__(self, settings):
        self.settings = settings
        self.folder = Path(settings["SIGNOFF_DIR"])
        self.vdd = float(settings["SIGNOFF_VDD"])
        self.init = loop_bench.spiceinit()
        self.header = Path(settings["SIGNOFF_HEADER"]).read_text()
        self.cells = Path(settings["SIGNOFF_NETLIST"]).read_text()
        self.spice = "\n".join((ROOT / path).read_text() for path in SPICE_FILES)
        self.done = {}

    def deck(self, template, values, control=None):
        text = (ROOT / "benches" / template).read_text()
        if control is not None:
            text = re.sub(r"^\.control$.*?^\.endc$", control, text, count=1, flags=re.M | re.S)
        # the template's names follow the schematic; values (the preset nodesets) already name the nets run
        text = loop_bench.cell_nets(text)
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@\w+@", text)
        if left:
            raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
        title, body = text.split("\n", 1)
        body = re.sub(r"^\.include\s+spice/\S+\s*$", "", body, flags=re.M | re.I)
        return "\n".join([title, self.header, self.cells, self.spice, body])

    def run(self, name, template, values, timeout=1200, control=None):
        # a run already made on the same deck is read back, not made again
        deck = self.deck(template, values, control)
        if name in self.done and self.done[name][0] == deck:
            return self.done[name][1]
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / "deck.sp").write_text(deck)
        result = run_once(folder, name, self.init + deck, timeout)
        self.done[name] = deck, result
        return result

    def run_in_state(self, name, template, values):
        # A .nodeset alone is lost in the gmin or source stepping that these operating
        # points need, so every node gets one from the preset run and Newton starts there.
        folder, _ = self.run(f"{name}_preset", template, {**values, "nodesets": ""}, control=PRESET_CONTROL)
        lines = (folder / "preset.txt").read_text().splitlines()
        if len(lines) < 2 or len(lines[0].split()) != len(lines[-1].split()):
            raise BenchError(f"{name}: the preset run's record cannot be read")
        names, last = lines[0].split(), np.array(lines[-1].split(), dtype=float)
        if not np.all(np.isfinite(last)):
            raise BenchError(f"{name}: the preset run ends with a value that is not finite")
        # device-inner nodes and branch currents carry a '#', and time is written twice
        nodesets = "\n".join(f".nodeset v({net})={value:.9g}" for net, value in zip(names, last)
                             if net != "time" and "#" not in net)
        return self.run(name, template, {**values, "nodesets": nodesets})


def shared_entry(folder, text):
    # The loop and model benches make the same oscillator fit and block runs at a corner.
    # signoff gives each bench and corner the folder spec/BENCH/CORNER, so a run is filed
    # under its deck in spec/shared_runs, made by the first bench to reach it and read by
    # the other. Comment lines, which name the bench, stay out of the key.
    parents = folder.resolve().parents
    if len(parents) < 3 or parents[2].name != "spec":
        return None
    spec = parents[2]
    key = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    return spec / "shared_runs" / hashlib.sha256(key.encode()).hexdigest()


def run_once(folder, name, text, timeout):
    entry = shared_entry(folder, text)
    if entry is None:
        return folder, loop_bench.simulate(folder, name, timeout)
    try:
        entry.mkdir(parents=True)
    except FileExistsError:
        return shared_result(entry, folder, name, timeout)
    (entry / "folder").write_text(str(folder.resolve()))
    try:
        log = loop_bench.simulate(folder, name, timeout)
    except BaseException as error:
        (entry / "failed").write_text(str(error))
        raise
    (entry / "done").write_text("")
    return folder, log


def shared_result(entry, folder, name, timeout):
    deadline = time.monotonic() + timeout
    while not (entry / "done").exists():
        if (entry / "failed").exists():
            # the same message, so that a caller's test of it holds for both benches
            raise loop_bench.BenchError((entry / "failed").read_text())
        if time.monotonic() > deadline:
            raise BenchError(f"{name}: the same run in another bench did not end within {timeout} s")
        time.sleep(1)
    source = Path((entry / "folder").read_text())
    if not (source / "run.log").is_file():
        # left by an earlier signoff sim whose folder has been emptied since
        return folder, loop_bench.simulate(folder, name, timeout)
    (folder / "shared.txt").write_text(f"made in {source}\n")
    return source, (source / "run.log").read_text(errors="replace")


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def column(data, name, run):
    if name not in data:
        raise BenchError(f"{run}: no column {name} in the record")
    return data[name]


def read_table(path, run, columns):
    if not path.is_file():
        raise BenchError(f"{run}: {path.name} was not written")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != columns or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{run}: {path.name} holds {table.shape} values, not {columns} finite columns")
    return table


# pump charge against lag

def divider_pwl(lags, vdd):
    # a 40 ps rising edge at each reference edge plus its lag, low again DIVIDER_HIGH later
    points = [(0.0, 0.0)]
    for cycle, lag in enumerate(lags):
        edge = REF_FIRST + cycle * T_REF + lag * 1e-9
        for time, level in ((edge, 0), (edge + 40e-12, vdd), (edge + DIVIDER_HIGH - 40e-12, vdd),
                            (edge + DIVIDER_HIGH, 0)):
            points.append((time, level))
    return " ".join(f"{time:.6g} {level:.4g}" for time, level in points)


def charge_curve(runner, vlock, bleed):
    lags = BLEED_LAGS if bleed else NO_BLEED_LAGS
    # the first cycles let the replica loop settle and are not measured
    schedule = np.concatenate((np.full(WARM_CYCLES, lags[0]), lags))
    stop = REF_FIRST + (schedule.size + 0.6) * T_REF
    name = "charge_bleed" if bleed else "charge_no_bleed"
    values = {"vlock": f"{vlock:.5f}", "bleedon": int(bleed), "tfirst": f"{REF_FIRST:.6g}",
              "divpwl": divider_pwl(schedule, runner.vdd), "tstop": f"{stop:.6g}"}
    folder, _ = runner.run(name, "model_charge.sp", values)
    data = read_wrdata(folder / "charge.txt")
    time = column(data, "time", name)
    current = column(data, "i(vsense)", name)
    ref = edge_times(time, column(data, "v(ref)", name), runner.vdd)
    fdiv = edge_times(time, column(data, "v(fdiv)", name), runner.vdd)
    if ref.size < schedule.size:
        raise BenchError(f"{name}: {ref.size} reference edges for {schedule.size} cycles")

    charges, measured, resets = [], [], []
    up = column(data, f"v({loop_bench.cell_net('xpc.up')})", name)
    down = column(data, f"v({loop_bench.cell_net('xpc.dn')})", name)
    up_edges = edge_times(time, up, runner.vdd)
    dn_rise = edge_times(time, down, runner.vdd)
    dn_fall = edge_times(time, down, runner.vdd, direction="fall")
    for cycle in range(WARM_CYCLES, schedule.size):
        middle = ref[cycle]
        inside = (time >= middle - WINDOW_LEAD) & (time <= middle + T_REF - WINDOW_LEAD)
        if np.count_nonzero(inside) < 200:
            raise BenchError(f"{name}: too few points in cycle {cycle}")
        charges.append(float(np.trapezoid(current[inside], time[inside])))
        near = fdiv[np.abs(fdiv - middle) < T_REF / 2]
        if near.size != 1:
            raise BenchError(f"{name}: cycle {cycle} has {near.size} divider edges")
        measured.append(near[0] - middle)
        rise = dn_rise[(dn_rise > middle - T_REF / 2) & (dn_rise < middle + T_REF / 2)]
        fall = dn_fall[(dn_fall > middle - T_REF / 2) & (dn_fall < middle + T_REF / 2)]
        # where fdiv lags, the down pulse is the reset pulse alone
        if bleed and measured[-1] > 0.3e-9 and rise.size == 1 and fall.size == 1 and fall[0] > rise[0]:
            resets.append(fall[0] - rise[0])
    if up_edges.size == 0:
        raise BenchError(f"{name}: the pfd never raised up")
    order = np.argsort(measured)
    result = {"lag_s": list(np.array(measured)[order]), "charge_c": list(np.array(charges)[order])}
    if bleed:
        if not resets:
            raise BenchError(f"{name}: no reset pulse on dn")
        result["reset_pulse_s"] = float(np.median(resets))
    return result


# filter impedance and noise

def check_pump_state(log, run, up, down, vdd):
    # the pfd outputs at the analysis run's operating point
    found = re.findall(r"^pump_state\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{run}: no pump state printed")
    up_v, down_v = (float(value) for value in found[0])
    if (up_v > vdd / 2) != bool(up) or (down_v > vdd / 2) != bool(down):
        raise BenchError(f"{run}: the pfd gives up {up_v:.3f} V and dn {down_v:.3f} V at the operating point, "
                         f"not the state meant (up {up}, down {down})")


def filter_blocks(runner, vlock):
    folder, log = runner.run_in_state("filter", "model_filter.sp", {"vlock": f"{vlock:.5f}"})
    check_pump_state(log, "filter", 0, 0, runner.vdd)
    table = read_table(folder / "impedance.txt", "filter", 5)
    frequency = table[:, 0]
    z_in = table[:, 1] + 1j * table[:, 2]
    z_out = table[:, 3] + 1j * table[:, 4]
    # the hold inductor's admittance is taken out
    admittance = 1 / z_in - 1 / (2j * np.pi * frequency * 1e6)
    z_filter = z_out / z_in / admittance
    noise = read_table(folder / "filter_noise.txt", "filter", 2)
    return {"frequency_hz": list(frequency), "z_real": list(z_filter.real), "z_imag": list(z_filter.imag),
            "noise_frequency_hz": list(noise[:, 0]), "noise_v2_hz": list(noise[:, 1] ** 2)}


# pump, buffer and driver noise

def noise_generators(path, run):
    # output density of a .noise run with every generator's share, all in A/sqrt(Hz)
    if not path.is_file():
        raise BenchError(f"{run}: {path.name} was not written")
    lines = path.read_text().splitlines()
    names = []
    for token in lines[0].split():
        # some generators of the kit's resistor model have spaces in their names
        if token.startswith(("frequency", "onoise_", "inoise_")):
            names.append(token)
        elif names:
            names[-1] += f" {token}"
    table = np.array([line.split() for line in lines[1:]], dtype=float)
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{run}: {path.name} cannot be read")

    # a device's total is named as the prefix of its generators
    devices = {name.rsplit("_", 1)[0] for name in names}
    generators = [index for index, name in enumerate(names) if name.startswith("onoise_")
                  and name != "onoise_spectrum" and name not in devices]
    total = table[:, names.index("onoise_spectrum")]
    if not np.allclose(np.sqrt(np.sum(table[:, generators] ** 2, axis=1)), total, rtol=1e-3):
        raise BenchError(f"{run}: the generators of {path.name} do not add up to its output noise")
    return {"frequency": table[:, 0], "total": total, "names": [names[index] for index in generators],
            "generators": table[:, generators]}


def device_noise(runner, vlock):
    spectra, runs = {}, {}
    for state, (up, down, bleed) in PUMP_STATES.items():
        name = f"noise_{state}"
        values = {"vlock": f"{vlock:.5f}", "upset": up, "dnset": down, "bleedon": bleed,
                  "extras": int(state == "off")}
        runs[state] = runner.run_in_state(name, "model_noise.sp", values)
        folder, log = runs[state]
        check_pump_state(log, name, up, down, runner.vdd)
        spectra[state] = noise_generators(folder / "pump.txt", name)
    frequency = spectra["off"]["frequency"]
    if any(not np.array_equal(spectrum["frequency"], frequency) for spectrum in spectra.values()):
        raise BenchError("noise: the pump states were not run at the same frequencies")
    if spectra["up"]["names"] != spectra["down"]["names"]:
        raise BenchError("noise: the up and down runs have different noise generators")

    # The reset pulse turns both sources on at once, which the pfd cannot hold at DC. Each
    # generator's shares of the up-alone and down-alone outputs are combined as in phase, which is
    # exact for a generator in one source's path and holds for the bias that the replica loop makes
    # both sources follow. Adding the two spectra would count that bias twice.
    both = np.sum((spectra["up"]["generators"] - spectra["down"]["generators"]) ** 2, axis=1)
    if np.any(both <= 0):
        raise BenchError("noise: the reset pulse's estimate is not positive")
    result = {"frequency_hz": list(frequency), "pump_bleed_a2_hz": list(spectra["bleed"]["total"] ** 2),
              "pump_up_a2_hz": list(spectra["up"]["total"] ** 2), "pump_both_a2_hz": list(both),
              "pump_off_a2_hz": list(spectra["off"]["total"] ** 2)}

    # buffer and driver, from the run with all off
    folder, log = runs["off"]
    buffer = read_table(folder / "buffer.txt", "noise", 2)
    result["buffer_v2_hz"] = float(np.mean(buffer[:, 1] ** 2))
    driver = read_table(folder / "driver.txt", "noise", 2)
    level = re.findall(r"^driver_output_v\s+(\S+)", log, re.M)
    if len(level) != 1 or abs(float(level[0]) - runner.vdd / 2) > 0.1 * runner.vdd:
        raise BenchError("noise: the divider driver is not at its switching point")
    result["driver_v2"] = float(np.trapezoid(driver[:, 1] ** 2, driver[:, 0]))
    return result


# divider delay and edge rate

def divider_blocks(runner, fit):
    values = {"vc": f"{fit['vlock']:.5f}", **loop_bench.band_nodes(fit["band"])}
    folder = divider_run(runner, values)
    data = read_wrdata(folder / "divider.txt")
    fdiv = edge_times(data["time"], column(data, "v(fdiv)", "divider"), runner.vdd)
    # the first edge comes from the operating point, so the last whole cycle is counted
    if fdiv.size < 3:
        raise BenchError(f"divider: {fdiv.size} divider edges in 17 ns")
    clock = crossings(data["time"], data["v(clkp)"] - data["v(clkn)"], 0.0)
    count = np.count_nonzero((clock > fdiv[-2]) & (clock <= fdiv[-1]))
    if count != 27:
        raise BenchError(f"divider: the last cycle counts {count} input periods, not 27")
    delay = loop_bench.divider_delay(data, fdiv[1:], runner.vdd)
    # slope at half supply of the last rising edge
    time = data["time"]
    level = data["v(fdiv)"]
    near = (time > fdiv[-1] - 20e-12) & (time < fdiv[-1] + 20e-12)
    slope = np.polyfit(time[near], level[near], 1)[0]
    if not 0 < delay < 3e-9 or slope <= 0:
        raise BenchError(f"divider: delay {delay * 1e12:.0f} ps or slope {slope:.3g} V/s out of range")
    return {"delay_s": float(delay), "edge_slope_v_s": float(slope)}


def divider_run(runner, values):
    # The deck's operating point converges at some corners only with Sparse, at others
    # only with KLU or with the level shift's pd complement preset, and which one moves
    # with the netlist; each try is deterministic and the first that converges is kept.
    preset = ".ic v(xmmd.xl0.pd_b)={vdd}"
    tries = (("divider", "", ""), ("divider_klu", "klu", ""),
             ("divider_preset", "", preset), ("divider_klu_preset", "klu", preset))
    failures = []
    for name, solver, held in tries:
        try:
            folder, _ = runner.run(name, "model_divider.sp", {**values, "solver": solver, "preset": held})
        except loop_bench.BenchError as error:
            if "op failed" not in str(error):
                raise
            failures.append(name)
            continue
        if failures:
            say(f"divider: no operating point in {', '.join(failures)}; {name} is used")
        return folder
    raise BenchError(f"divider: no operating point in {', '.join(failures)}")


# oscillator sensitivity and noise

def kick_times(period):
    # each kick one spacing later and 1/KICKS of a period further along the cycle
    return [KICK_START + k * KICK_SPACING * period + (k + 0.5) * period / KICKS for k in range(KICKS)]


def kick_pwl(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - KICK_WIDTH / 2, 0.0), (time, peak), (time + KICK_WIDTH / 2, 0.0)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def sensitivity(runner, fit):
    period = 1 / F_VCO
    times = kick_times(period)
    stop = times[-1] + KICK_SPACING * period
    values = {"vc": f"{fit['vlock']:.5f}", "kicks": kick_pwl(times), "tstop": f"{stop:.6g}",
              **loop_bench.band_nodes(fit["band"])}
    folder, _ = runner.run("isf", "model_isf.sp", values)
    return kick_response(read_wrdata(folder / "isf.txt"), times, stop, period)


def kick_response(data, times, stop, period):
    time = data["time"]
    swing = column(data, "v(outp)", "isf") - column(data, "v(outn)", "isf")
    rising = crossings(time, swing, 0.0)
    if rising.size < KICKS * KICK_SPACING:
        raise BenchError(f"isf: {rising.size} oscillator periods for {KICKS} kicks")

    # phase jump at each kick, from lines through the crossings either side
    index = np.arange(rising.size)
    phases, shifts = [], []
    bounds = [KICK_START - 6 * period] + list(times) + [stop]
    for number, kick in enumerate(times):
        before = (rising > bounds[number] + 2 * period) & (rising < kick)
        after = (rising > kick + 2 * period) & (rising < bounds[number + 2])
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise BenchError(f"isf: too few settled periods around kick {number}")
        line_before = np.polyfit(index[before], rising[before], 1)
        line_after = np.polyfit(index[after], rising[after], 1)
        last = np.flatnonzero(rising < kick)[-1]
        local = rising[last + 1] - rising[last]
        position = last + (kick - rising[last]) / local
        jump = np.polyval(line_after, position) - np.polyval(line_before, position)
        phases.append(2 * np.pi * (kick - rising[last]) / local)
        shifts.append(-2 * np.pi * jump / local / KICK_CHARGE)
    window = (time > times[-1] + 3 * period)
    amplitude = 0.5 * (np.max(swing[window]) - np.min(swing[window]))
    out_swing = data["v(outbp)"] - data["v(outbn)"]
    out_amplitude = 0.5 * (np.max(out_swing[window]) - np.min(out_swing[window]))
    frequency = 1 / np.median(np.diff(rising[rising > KICK_START]))
    order = np.argsort(phases)
    return {"phase_rad": list(np.array(phases)[order]), "rad_per_c": list(np.array(shifts)[order]),
            "amplitude_v": float(amplitude), "buffer_amplitude_v": float(out_amplitude),
            "frequency_hz": float(frequency)}


def tank_noise(runner, fit, amplitude, frequency):
    angles = np.arange(TANK_POINTS) * np.pi / TANK_POINTS
    lines = []
    for index, angle in enumerate(angles):
        lines += [f"alterparam swing={amplitude * np.sin(angle):.5f}", "reset",
                  "noise v(diff_current) vreference dec 5 10k 100meg", "setplot previous",
                  f"wrdata tank_low_{index}.txt onoise_spectrum",
                  f"noise v(diff_current) vreference lin 2 {frequency:.6g} {frequency * 1.001:.6g}",
                  "setplot previous", f"wrdata tank_high_{index}.txt onoise_spectrum", ""]
    values = {"vc": f"{fit['vlock']:.5f}", "points": "\n".join(lines), **loop_bench.band_nodes(fit["band"])}
    folder, _ = runner.run("tank", "model_tank.sp", values)
    low, high = [], []
    for index in range(TANK_POINTS):
        table = read_table(folder / f"tank_low_{index}.txt", "tank", 2)
        low.append(list(table[:, 1] ** 2))
        high.append(float(np.mean(read_table(folder / f"tank_high_{index}.txt", "tank", 2)[:, 1] ** 2)))
    return {"angle_rad": list(angles), "low_frequency_hz": list(table[:, 0]),
            "low_a2_hz": low, "high_a2_hz": high}


def measure_blocks(runner):
    loop_bench.WORKERS = WORKERS
    fit = loop_bench.fit_oscillator(runner)
    say(f"fit_band = {fit['band']}")
    say(f"fit_vlock_v = {fit['vlock']:.4f}")

    # the fit's own runs of the lowest and highest band at 0.6 V
    reach = [loop_bench.oscillator(runner, band, 0.6) for band in (0, loop_bench.BANDS - 1)]
    say(f"reach_low_ghz = {reach[0] / 1e9:.4f}")
    say(f"reach_high_ghz = {reach[1] / 1e9:.4f}")
    vlock = fit["vlock"]
    jobs = [lambda: charge_curve(runner, vlock, True),
            lambda: charge_curve(runner, vlock, False),
            lambda: filter_blocks(runner, vlock),
            lambda: device_noise(runner, vlock),
            lambda: divider_blocks(runner, fit),
            lambda: sensitivity(runner, fit),
            lambda: supply_bench.pushing(runner, fit, runner.vdd)]
    bleed, no_bleed, filter_data, noise, divider, oscillator, supply = parallel(jobs)
    oscillator["noise"] = tank_noise(runner, fit, oscillator["amplitude_v"], oscillator["frequency_hz"])
    parameters = {
        "corner": runner.settings["SIGNOFF_CORNER"],
        "vdd_v": runner.vdd,
        "band": int(fit["band"]),
        "reach_hz": [float(frequency) for frequency in reach],
        "vlock_v": float(vlock),
        "kvco_hz_v": float(fit["kvco"]),
        "charge_bleed": {"lag_s": bleed["lag_s"], "charge_c": bleed["charge_c"]},
        "charge_no_bleed": no_bleed,
        "reset_pulse_s": bleed["reset_pulse_s"],
        "filter": filter_data,
        "divider": divider,
        "noise": noise,
        "oscillator": oscillator,
    }
    return check_parameters(parameters), supply


def measure_step_blocks(runner, fit):
    # only the blocks that the step response reads, since the model bench runs the rest at every corner
    vlock = fit["vlock"]
    jobs = [lambda: charge_curve(runner, vlock, True),
            lambda: filter_blocks(runner, vlock),
            lambda: divider_blocks(runner, fit)]
    bleed, filter_data, divider = parallel(jobs)
    parameters = {
        "kvco_hz_v": float(fit["kvco"]),
        "charge_bleed": {"lag_s": bleed["lag_s"], "charge_c": bleed["charge_c"]},
        "filter": filter_data,
        "divider": divider,
    }
    check_group(parameters, {name: LAYOUT[name] for name in parameters}, "")
    return parameters


def figures(parameters):
    return model_figures(parameters)


def step_response(parameters, initial_error, reference_times):
    return model_step_response(parameters, initial_error, reference_times)


def step_error(parameters, result):
    # rms difference over the settling, against the run's own initial error
    if not result.settled:
        raise BenchError("the settling run did not settle, so it has no step response to compare")
    last = int(np.flatnonzero(result.ref_edges >= result.settled_at)[0])
    run = result.corrected[: last + 1] - result.offset
    if last < 2 or np.any(np.isnan(run)):
        raise BenchError("the settling run's phase record has slipped or too few cycles")
    model = step_response(parameters, run[0], result.ref_edges[: last + 1])
    return 100 * float(np.sqrt(np.mean((run - model) ** 2))) / abs(float(run[0]))


def loop_main():
    # The loop bench measures the blocks and runs the model as the model bench does,
    # then runs the loop at the corner and compares the two on the settling run.
    settings = loop_bench.environment()
    if settings["mode"] == "prepare":
        loop_bench.prepare(settings)
    if settings["mode"] != "ci":
        raise BenchError("the loop bench's whole run is started by benches/loop.py (make loop-full)")
    loop_runner = loop_bench.Runner(settings)
    # the fit in the model bench's runner, whose decks the model bench makes as well
    fit = loop_bench.fit_oscillator(Runner(settings))
    if WORKERS == 1:
        result = loop_bench.two_runs(loop_runner, fit)
        parameters = measure_step_blocks(Runner(settings), fit)
    else:
        with ThreadPoolExecutor(max_workers=1) as pool:
            blocks = pool.submit(measure_step_blocks, Runner(settings), fit)
            result = loop_bench.two_runs(loop_runner, fit)
            parameters = blocks.result()
    say("run: step_error_pct is the model's phase-step response against the settling run, "
        f"rms over the settling in % of the initial error (model fitted to {block_runs()})")
    say(f"step_error_pct = {step_error(parameters, result):.2f}")


def block_runs():
    if loop_bench.hierarchical(os.environ["SIGNOFF_NETLIST"]):
        return "schematic block runs"
    return "block runs of the extracted pfd_cp and the other blocks' schematics"


def main():
    if sys.argv[1:] == ["loop"]:
        loop_main()
        return
    if sys.argv[1:] not in ([], ["model"]):
        raise BenchError(f"usage: benches/model.py [model | loop], not {' '.join(sys.argv[1:])}")
    settings = loop_bench.environment()
    runner = Runner(settings)
    parameters, (own, pushing) = measure_blocks(runner)
    path = runner.folder / "parameters.json"
    corner = settings["SIGNOFF_CORNER"]
    save_parameters(parameters, path, note=(
        f"generated by benches/model.py (signoff sim signoff/achillea.toml model --corner {corner}) "
        f"from {block_runs()}; do not edit"))
    say(f"parameters: {path}")
    say(f"run: model fitted to {block_runs()} at this corner (noise is an estimate "
        "from .noise and simulated sensitivities)")
    for name, value in figures(parameters).items():
        # the worst spur's word is printed whole
        say(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
        if name == "jitter_ps":
            say("jitter_ps takes the reference as noiseless: its own phase noise adds to it through N |H|")
        if name == "pn_10mhz_dbc_hz":
            say("jitter_1m_75m_ps and the pn_ figures (L(f) at 10 kHz to 10 MHz from the carrier) are estimates "
                "from .noise and simulated sensitivities, with the reference noiseless")

    say("run: 1 mV of supply ripple through the oscillator alone, from its pushing at the lock band with the "
        "filter's charge held (static runs with the control moved with vdd, scaled by small-signal transfers) "
        "and the model's error transfer; the divider's delay adds to it in band")
    say(f"supply_static_mhz_v = {own / 1e6:.4g}")
    for frequency, value in zip(supply_bench.FREQUENCIES, pushing):
        label = f"{frequency / 1e6:.0f}mhz"
        oscillator, _ = supply_bench.output_phase(parameters, frequency, value)
        say(f"supply_pushing_{label}_mhz_v = {abs(value) / 1e6:.4g}")
        say(f"supply_spur_{label}_dbc = {supply_bench.phase_spur_dbc(oscillator):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop_bench.BenchError, supply_bench.BenchError, supply_bench.loop_bench.BenchError,
            ValueError, OSError) as error:
        bench = "loop" if sys.argv[1:] == ["loop"] else "model"
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
