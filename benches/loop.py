import functools
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure.edges import crossings, edge_times  # noqa: E402
from measure.lock import judge_lock  # noqa: E402
from measure.phase import edges_inside, pair_edges  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N_FRAC = 27 + 700 / 2**15
F_VCO = N_FRAC * F_REF
T_OFF = 0.2 * T_REF
SETTLE_LAG = T_OFF + 0.5e-9
CHECK_LAG = 0.5e-9
# fast settles to 1 ps only at about 2.5 us, and the hold needs 0.5 us more
SETTLE_STOP = 3.3e-6
# the settling run is judged from here on, and stops once it holds lock
SETTLE_FIRST_LOOK = 1.5e-6
SETTLE_LOOK_EVERY = 0.1e-6
# the pfd's start state is read from a first record written before the first reference edge
PFD_LOOK = 0.5e-9
PFD_FLOPS = {"up": "xpc.xpfd.qup", "down": "xpc.xpfd.qdn"}
# edges within 2.3 ps of a 20 ps limit over the first microsecond at tt, with 19% fewer iterations
SETTLE_TMAX = "100p"
WHOLE_STOP = 2.7e-6
WHOLE_PAUSE = 0.25e-6
CHECK_CYCLES = 10
REF_START = 1e-9
# the reference's two kit inverters, 50% to 50%
REF_CHAIN = 0.05e-9
EARLIEST_REF = 1.2e-9
FULL_FOLDER = "build/loop_full"
WORKERS = int(os.environ.get("LOOP_WORKERS", "3"))
BANDS = 16
FIT_STEP = "5p"
FIT_STEP_FINE = "2.5p"
# how far a lock voltage may lie outside the fitted 0.45 to 0.75 V when no band holds it inside
FIT_REACH = 0.03

SPICE_FILES = ["spice/behavioural.spice", "spice/mash.spice", "spice/coil.spice",
               "spice/vco.spice", "spice/mmd.spice", "spice/achillea_analog.spice",
               "spice/serializer_input.spice"]
# The whole run simulates the analog top (instance xtop), the probe and check the blocks
# wired in the bench. The probe that finds the whole run's start runs on the top as well.
DECKS = {"ci": ("loop_lock.sp", ""), "full": ("loop_whole.sp", "xtop.xblocks.")}
COSIM_MODELS = ["build/cosim/mash_700.vvp"]


class BenchError(Exception):
    pass


def say(text):
    print(text, flush=True)


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run through signoff sim or make loop")
    settings = {name: os.environ[name] for name in needed}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names {settings[name]}, which does not exist")
    settings["mode"] = os.environ.get("LOOP_RUN", "ci")
    if settings["mode"] not in ("ci", "prepare", "full"):
        raise BenchError(f"LOOP_RUN must be ci, prepare or full, not {settings['mode']}")
    return settings


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = []
    for line in (kit / "libs.tech/ngspice/.spiceinit").read_text().splitlines():
        if line.strip().startswith("osdi"):
            lines.append(line.replace("$PDK_ROOT/$PDK", str(kit)))
    if len(lines) < 4:
        raise BenchError("the kit's .spiceinit has fewer osdi lines than expected")
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=None)
def hierarchical(netlist):
    return re.search(r"^\.subckt\s+pfd\s", Path(netlist).read_text(), re.M | re.I) is not None


def cell_net(name):
    # The extracted pfd_cp is flat, so the schematic's xpc.xpfd.x1.net5 is xpc.xpfd_x1_net5 there.
    if hierarchical(os.environ["SIGNOFF_NETLIST"]):
        return name
    instance, _, path = name.partition(".")
    return f"{instance}.{path.replace('.', '_')}"


def cell_nets(text):
    # every net of the pfd and pump cell (instance xpc) that a deck names
    return re.sub(r"\bxpc\.[\w.]+", lambda found: cell_net(found.group(0)), text)


def deck_of(mode):
    return DECKS["full" if mode == "full" else "ci"]


def inner(name, mode):
    # a net inside the ip, as the deck of that mode names it
    return deck_of(mode)[1] + (cell_net(name) if name.startswith("xpc.") else name)


def spice_text(path):
    text = (ROOT / path).read_text()
    # the co-simulation models are linked into each run folder
    return text.replace("$ROOT/build/cosim/", "")


class Runner:
    def __init__(self, settings):
        self.settings = settings
        self.folder = Path(settings["SIGNOFF_DIR"])
        if settings["mode"] == "full":
            # kept apart, because every signoff sim of this bench empties its folder
            self.folder = ROOT / FULL_FOLDER
        self.init = spiceinit()
        self.header = Path(settings["SIGNOFF_HEADER"]).read_text()
        self.cells = Path(settings["SIGNOFF_NETLIST"]).read_text()
        self.spice = "\n".join(spice_text(path) for path in SPICE_FILES)
        self.benches = ROOT / "benches"

    def deck(self, template, values):
        title, body = (self.benches / template).read_text().split("\n", 1)
        # the template's names follow the schematic; values already name the nets as run
        body = cell_nets(body)
        for key, value in values.items():
            body = body.replace(f"@{key}@", str(value))
        left = re.findall(r"@\w+@", body)
        if left:
            raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
        return "\n".join([title, self.header, self.cells, self.spice, body])

    def run(self, name, template, values, timeout=3600):
        folder = self.place(name, template, values)
        return folder, simulate(folder, name, timeout)

    def place(self, name, template, values):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        for model in COSIM_MODELS:
            source = ROOT / model
            if not source.is_file():
                raise BenchError(f"{model} is missing: run make rtl")
            link = folder / source.name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(source)
        (folder / "deck.sp").write_text(self.deck(template, values))
        return folder


def run_errors(log):
    # ngspice only warns about an .ic or .nodeset on a net that does not exist
    return [line for line in log.splitlines()
            if line.lower().startswith("error") or "simulation(s) aborted" in line
            or "timestep too small" in line.lower() or "non-existent node" in line]


def simulate_until(folder, name, looks, stop, tmax, output, columns, done, timeout):
    # one transient in ngspice's pipe mode, paused at each look to write the record;
    # done(record) ends it early
    deadline = time.monotonic() + timeout
    record = folder / output
    with open(folder / "run.log", "w") as log_file:
        session = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=folder, stdin=subprocess.PIPE,
                                   stdout=log_file, stderr=subprocess.STDOUT, text=True)
        try:
            targets = [look for look in looks if look < stop] + [stop]
            for number, target in enumerate(targets, 1):
                pause = f"stop when time > {target:.6g}\n" if target < stop else ""
                start = f"tran 5p {stop:.6g} 0 {tmax}\n" if number == 1 else "resume\n"
                session.stdin.write(f"delete all\n{pause}{start}wrdata {output} {columns}\n"
                                    f"echo segment {number} written\n")
                session.stdin.flush()
                marker = re.compile(rf"^segment {number} written$", re.M)
                while not marker.search((folder / "run.log").read_text(errors="replace")):
                    if session.poll() is not None:
                        raise BenchError(f"{name}: ngspice stopped before {target * 1e6:.2f} us; "
                                         f"see {folder / 'run.log'}")
                    if time.monotonic() > deadline:
                        raise BenchError(f"{name}: ngspice ran past {timeout} s")
                    time.sleep(2)
                errors = run_errors((folder / "run.log").read_text(errors="replace"))
                if errors:
                    raise BenchError(f"{name}: ngspice failed ({errors[0]}); see {folder / 'run.log'}")
                if target < stop and done(record):
                    break
            session.stdin.write("rusage totiter traniter tranpoints time\nquit\n")
            session.stdin.close()
            if session.wait(timeout=max(60, deadline - time.monotonic())) != 0:
                raise BenchError(f"{name}: ngspice exit status {session.returncode}; see {folder / 'run.log'}")
        finally:
            if session.poll() is None:
                session.kill()
                session.wait()
    return (folder / "run.log").read_text(errors="replace")


def simulate(folder, name, timeout):
    # the log is written as the run goes, so a long run shows how far it got
    with open(folder / "run.log", "w") as log_file:
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log_file,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log = (folder / "run.log").read_text(errors="replace")
    errors = run_errors(log)
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {folder / 'run.log'}")
    return log


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def band_nodes(band):
    # a bit is set by an inverter fed from the inverted supply
    return {f"b{bit}": "bandn" if (band >> bit) & 1 else "bandsrc" for bit in range(4)}


def oscillator_at(runner, band, control, step):
    values = {"vc": control, "step": step, **band_nodes(band)}
    name = f"vco_b{band}_{control:.2f}_{step}".replace(".", "p")
    _, log = runner.run(name, "loop_vco.sp", values, timeout=1800)
    found = re.findall(r"^oscillator_hz\s+(\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: no frequency printed")
    frequency = float(found[0])
    if not 3e9 < frequency < 5.5e9:
        raise BenchError(f"{name}: {frequency:.4g} Hz is outside any band")
    return frequency


def oscillator(runner, band, control):
    # trap reads low by (omega h)^2/12, about 5.5 MHz at 5 ps, so h and h/2 are extrapolated
    coarse = oscillator_at(runner, band, control, FIT_STEP)
    fine = oscillator_at(runner, band, control, FIT_STEP_FINE)
    return fine + (fine - coarse) / 3


def fit_oscillator(runner):
    # 1/f^2 is close to linear in the band code, so two bands point at the one to fit
    low, high = parallel([lambda: oscillator(runner, 0, 0.6), lambda: oscillator(runner, BANDS - 1, 0.6)])
    if not low < F_VCO < high:
        raise BenchError(f"target {F_VCO / 1e9:.4f} GHz outside bands 0 to 15 at 0.6 V "
                         f"({low / 1e9:.4f} to {high / 1e9:.4f} GHz)")
    position = (low**-2 - F_VCO**-2) / (low**-2 - high**-2) * (BANDS - 1)
    band = int(np.clip(np.round(position), 0, BANDS - 1))
    controls = np.array([0.45, 0.6, 0.75])
    tried = {}
    for _ in range(3):
        points = np.array(parallel([lambda v=v: oscillator(runner, band, v) for v in controls]))
        k2, k1, f0 = np.polyfit(controls - 0.6, points, 2)
        if k1 <= 0:
            raise BenchError(f"band {band}: frequency falls with control voltage")
        roots = np.roots([k2, k1, f0 - F_VCO]) if k2 else np.array([-(f0 - F_VCO) / k1])
        roots = roots[np.isreal(roots)].real + 0.6
        if roots.size == 0:
            raise BenchError(f"band {band}: no control voltage gives the target")
        lock = roots[np.argmin(np.abs(roots - 0.6))]
        tried[band] = {"band": band, "f0": f0, "k1": k1, "k2": k2, "v0": 0.6, "vlock": lock,
                       "kvco": k1 + 2 * k2 * (lock - 0.6), "points": points}
        if 0.45 <= lock <= 0.75:
            return tried[band]
        step = 1 if lock > 0.75 else -1
        if band + step in tried:
            # the target falls between this band's window and the last one's, so the band
            # whose lock voltage lies nearer its window is taken, a little outside the fit
            nearest = min(tried.values(), key=lambda fit: window_distance(fit["vlock"]))
            if window_distance(nearest["vlock"]) <= FIT_REACH:
                return nearest
            break
        band += step
        if not 0 <= band < BANDS:
            break
    raise BenchError(f"no band locks within 0.45 to 0.75 V (last try {lock:.3f} V)")


def window_distance(control):
    return max(0.45 - control, control - 0.75, 0.0)


def edges(data, name, vdd):
    if name not in data:
        raise BenchError(f"no column {name} in the run's record")
    return edge_times(data["time"], data[name], vdd)


def regular(ref, start):
    # leaves out the pulse that clears the pfd before the reference train starts
    return ref[ref > start]


def modulator_error(fdiv, count):
    # division counts from the divider periods, accumulated against the mean
    periods = np.diff(fdiv) * F_VCO
    counts = np.round(periods)
    if np.any(np.abs(periods - counts) > 0.25) or np.any((counts < 23) | (counts > 31)):
        raise BenchError("a divider period is not a whole count of 23 to 31 oscillator periods")
    error = np.concatenate(([0.0], np.cumsum(counts - N_FRAC) / F_VCO))
    if error.size < count:
        raise BenchError(f"{error.size} divider edges for {count} reference edges")
    return error[:count]


def judge(record, vdd, run, start):
    data = read_wrdata(record)
    stop = data["time"][-1]
    ref = edges_inside(regular(edges(data, "v(ref)", vdd), start), T_REF, stop)
    fdiv = edges(data, "v(fdiv)", vdd)
    fdiv = fdiv[fdiv > start]
    pairs = pair_edges(ref, fdiv, T_REF)
    if pairs.unpaired.size:
        first = pairs.unpaired[0]
        raise BenchError(f"{run}: reference edge {first} has no single divider edge")
    if pairs.fdiv_index[0] != 0 or np.any(np.diff(pairs.fdiv_index) != 1):
        raise BenchError(f"{run}: divider edges do not follow the reference one for one")
    error = modulator_error(fdiv, ref.size)
    return judge_lock(ref, fdiv, T_REF, modulator_error=error)


def transistor_values(fit, start, stop, save, output, start_state=None, tmax="5p"):
    clear = start_state["clear"] if start_state else 0
    clear_at = start_state["clear_at"] if start_state else 0.1e-9
    values = {"tref0": f"{start:.6g}", "vlock": f"{fit['vlock']:.5f}", "tstop": f"{stop:.6g}",
              "tmax": tmax, "save": save, "output": output, "clear": clear,
              "tclear": f"{clear_at:.6g}", "pauses": "", "resumes": ""}
    values.update(band_nodes(fit["band"]))
    return values


def probe(runner, fit):
    # first divider edge from the preset state, with the reference held back
    mode = runner.settings["mode"]
    nets = ["xpc.up", "xpc.dn", "clkp", "clkn", "xmmd.c1", "xmmd.c2", "xmmd.c3", "xmmd.f0p", "xmmd.f0n"]
    save = " ".join(["v(fdiv)", *(f"v({inner(net, mode)})" for net in nets)])
    values = transistor_values(fit, 1e-6, 14e-9, save, "probe.txt")
    folder, _ = runner.run("probe", deck_of(mode)[0], values, timeout=1800)
    data = read_wrdata(folder / "probe.txt")
    vdd = float(runner.settings["SIGNOFF_VDD"])
    fdiv = edges(data, "v(fdiv)", vdd)
    if fdiv.size < 2:
        raise BenchError("probe: fewer than two divider edges in 14 ns")

    # pfd state left by the operating point, before any edge
    state = {name: np.interp(0.3e-9, data["time"], data[f"v({inner('xpc.' + name, mode)})"]) > vdd / 2
             for name in ("up", "dn")}
    if state["up"]:
        raise BenchError("probe: the operating point leaves the pfd's up flop set")
    if fdiv[0] < 0.5e-9:
        raise BenchError("probe: a divider edge before the pfd state can be read")

    # The first edge is taken that leaves room for the earliest reference edge. Earlier
    # divider edges set the down flop, and a reference pulse after the last of them clears it.
    target = np.flatnonzero(fdiv >= EARLIEST_REF + REF_CHAIN + SETTLE_LAG)
    if target.size == 0:
        raise BenchError("probe: no divider edge late enough to place the reference before it")
    index = target[0]
    clear_at = fdiv[index - 1] + 0.3e-9 if index else 0.1e-9
    return {"first": fdiv[index], "delay": divider_delay(data, fdiv[1:], vdd, mode),
            "clear": int(state["dn"] or index > 0), "clear_at": clear_at}


def last_before(times, limit, span):
    chosen = times[(times <= limit) & (times > limit - span)]
    if chosen.size == 0:
        raise BenchError(f"no edge within {span * 1e12:.0f} ps before {limit * 1e9:.3f} ns")
    return chosen[-1]


def divider_delay(data, fdiv, vdd, mode="ci"):
    # back through the ripple chain to the input edge that set each output edge
    time = data["time"]

    def column(net):
        return data[f"v({inner(net, mode)})"]

    clock = column("clkp") - column("clkn")
    first = column("xmmd.f0p") - column("xmmd.f0n")
    rising = {name: edge_times(time, column(f"xmmd.{name}"), vdd) for name in ("c1", "c2", "c3")}
    clock_edges = crossings(time, clock, 0.0)
    first_edges = crossings(time, first, 0.0)
    delays = []
    for edge in fdiv:
        c3 = last_before(rising["c3"], edge, 800e-12)
        c2 = last_before(rising["c2"], c3, 600e-12)
        c1 = last_before(rising["c1"], c2, 350e-12)
        f0 = last_before(first_edges, c1, 250e-12)
        start = last_before(clock_edges, f0, 1.0 / F_VCO)
        delays.append(edge - start)
    return float(np.mean(delays))


def settled_and_held(record, vdd):
    # a partial record that cannot be judged yet is not locked; the whole one is judged after
    try:
        return judge(record, vdd, "settling run", REF_START).locked
    except (BenchError, ValueError):
        return False


def settle_values(fit, delay):
    values = {key: f"{fit[key]:.9g}" for key in ("f0", "k1", "k2", "v0", "vlock")}
    first = REF_START + REF_CHAIN + SETTLE_LAG
    values.update(divdelay=f"{delay:.4g}", tfirst=f"{first:.6g}")
    return values


def settle_first_cycle(runner, fit, delay):
    # reference chain delay and first lag of the settling run, for the whole run's start
    folder = runner.place("settle_first", "loop_settle.sp", settle_values(fit, delay))
    stop = REF_START + REF_CHAIN + SETTLE_LAG + 1e-9
    simulate_until(folder, "settle_first", [], stop, SETTLE_TMAX, "first.txt", "v(ref) v(fdiv)",
                   lambda record: False, timeout=1800)
    data = read_wrdata(folder / "first.txt")
    vdd = float(runner.settings["SIGNOFF_VDD"])
    ref = regular(edges(data, "v(ref)", vdd), REF_START)
    fdiv = edges(data, "v(fdiv)", vdd)
    fdiv = fdiv[fdiv > REF_START]
    if ref.size < 1 or fdiv.size < 1:
        raise BenchError("settle_first: no reference or divider edge in the first cycle")
    return ref[0] - REF_START, fdiv[0] - ref[0]


def pfd_clear(record, vdd):
    # a flop left set pairs the first reference edge with the wrong divider edge
    data = read_wrdata(record)
    for flop, net in PFD_FLOPS.items():
        column = f"v({cell_net(net)})"
        if column not in data:
            raise BenchError(f"settling run: no column {column} in the record")
        if data[column][0] > vdd / 2:
            raise BenchError(f"settling run: the pfd's {flop} flop is set at the start "
                             f"({column} = {data[column][0]:.3f} V at {data['time'][0] * 1e9:.2f} ns)")


def settle(runner, fit, delay, stop=SETTLE_STOP):
    folder = runner.place("settle", "loop_settle.sp", settle_values(fit, delay))
    vdd = float(runner.settings["SIGNOFF_VDD"])
    looks = np.concatenate(([PFD_LOOK], np.arange(SETTLE_FIRST_LOOK, stop, SETTLE_LOOK_EVERY)))
    columns = " ".join(["v(ref) v(fdiv) v(vctrl)", *(f"v({cell_net(net)})" for net in PFD_FLOPS.values())])

    # the first look, before any edge, checks the pfd's start state
    def done(record):
        if read_wrdata(record)["time"][-1] < SETTLE_FIRST_LOOK:
            pfd_clear(record, vdd)
            return False
        return settled_and_held(record, vdd)

    simulate_until(folder, "settle", looks, stop, SETTLE_TMAX, "settle.txt", columns, done, timeout=3 * 3600)
    return folder / "settle.txt", REF_START


def whole(runner, fit, start_state):
    save = f"v(ref) v(fdiv) v({inner('vctrl', 'full')})"
    # the settling run's first lag, so that both records start from the same error
    chain, lag = settle_first_cycle(runner, fit, start_state["delay"])
    say(f"whole_start_lag_ns = {lag * 1e9:.4f}")
    say(f"whole_reference_chain_ps = {chain * 1e12:.1f}")
    start = start_state["first"] - lag - chain
    values = transistor_values(fit, start, WHOLE_STOP, save, "whole.txt", start_state)
    # The record is rewritten at each pause, so a run stopped early still shows how far it got.
    pauses = np.arange(1, round(WHOLE_STOP / WHOLE_PAUSE)) * WHOLE_PAUSE
    values["pauses"] = "\n".join(f"stop when time = {pause:.6g}" for pause in pauses)
    values["resumes"] = "\n".join(f"resume\nwrdata whole.txt {save}" for _ in pauses)
    folder, _ = runner.run("whole", deck_of("full")[0], values, timeout=48 * 3600)
    return folder / "whole.txt", start


def check(runner, fit, start_state):
    # ten cycles on transistors from lock, the first divider edge CHECK_LAG late
    save = "v(ref) v(fdiv) v(clkp) v(clkn) v(p0) v(p1) v(p2) v(p3) v(vctrl) i(vpump)"
    name = "check_lag"
    start = start_state["first"] - T_OFF - CHECK_LAG - REF_CHAIN
    stop = start + (CHECK_CYCLES + 0.5) * T_REF
    values = transistor_values(fit, start, stop, save, f"{name}.txt", start_state)
    folder, _ = runner.run(name, "loop_lock.sp", values, timeout=3 * 3600)
    data = read_wrdata(folder / f"{name}.txt")
    vdd = float(runner.settings["SIGNOFF_VDD"])
    ref = regular(edges(data, "v(ref)", vdd), start)
    fdiv = edges(data, "v(fdiv)", vdd)
    fdiv = fdiv[fdiv > start]
    if ref.size < CHECK_CYCLES or fdiv.size < CHECK_CYCLES:
        raise BenchError(f"{name}: {ref.size} reference and {fdiv.size} divider edges")
    lag = fdiv[0] - ref[0]
    # the pump's replica loop is still settling from the operating point in the first cycle
    charges = [cycle_charge(data, edge) for edge in ref[1:] if edge + T_REF < data["time"][-1]]
    if len(charges) < CHECK_CYCLES - 2:
        raise BenchError(f"{name}: {len(charges)} whole reference cycles after the first")
    miscounts = count_errors(data, fdiv, vdd)
    return {"lag": lag, "charge": float(np.mean(charges)), "miscounts": miscounts,
            "cycles": fdiv.size - 1}


def cycle_charge(data, ref_edge):
    time = data["time"]
    current = data["i(vpump)"]
    inside = (time >= ref_edge - 0.5e-9) & (time <= ref_edge + T_REF - 0.5e-9)
    if np.count_nonzero(inside) < 100:
        raise BenchError("too few points in the first reference cycle")
    return float(np.trapezoid(current[inside], time[inside]))


def count_errors(data, fdiv, vdd):
    # oscillator periods in each division cycle against 16 + the word loaded at its start
    time = data["time"]
    clock = crossings(time, data["v(clkp)"] - data["v(clkn)"], 0.0)
    if clock.size < 100:
        raise BenchError("no divider input clock in the record")
    period = np.median(np.diff(clock))
    errors = 0
    for start, stop in zip(fdiv[:-1], fdiv[1:]):
        sample = start + 1e-9
        word = sum(int(np.interp(sample, time, data[f"v(p{bit})"]) > vdd / 2) << bit for bit in range(4))
        # boundaries half an input period away from any input edge
        offset = clock[np.searchsorted(clock, start)] - start - 0.5 * period
        count = np.count_nonzero((clock > start + offset) & (clock <= stop + offset))
        if count != 16 + word:
            errors += 1
            say(f"count: cycle at {start * 1e9:.3f} ns has {count} input periods, word {word}")
    return errors


def report(result, run, locked="locked"):
    if result.initial_error is None:
        raise BenchError(f"{run}: the first reference cycle has no divider edge")
    say(f"{locked} = {int(result.locked)}")
    say(f"slips = {result.slips}")
    say(f"initial_error_ns = {result.initial_error * 1e9:.4f}")
    if not result.settled:
        say(f"{run}: the phase error did not settle to 1 ps")
        return
    say(f"crossings = {result.crossings}")
    say(f"offset_ns = {result.offset * 1e9:.4f}")
    say(f"settled_ns = {result.settled_at * 1e9:.1f}")


def prepare(settings):
    # the whole run outlasts signoff's time limit, so it runs on copies of the header and cells
    folder = ROOT / FULL_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(settings["SIGNOFF_HEADER"], folder / "header.spice")
    shutil.copy(settings["SIGNOFF_NETLIST"], folder / "cells.spice")
    raise BenchError(f"header and cells copied to {FULL_FOLDER} for the whole run; no figures")


def starting_state(runner, fit):
    say(f"fit_band = {fit['band']}")
    say(f"fit_vlock_v = {fit['vlock']:.4f}")
    say(f"fit_kvco_mhz_v = {fit['kvco'] / 1e6:.2f}")
    start_state = probe(runner, fit)
    say(f"fit_divider_delay_ps = {start_state['delay'] * 1e12:.1f}")
    return start_state


def two_runs(runner, fit):
    # settling run and transistor check at the corner; returns the settling run's judgement
    vdd = float(runner.settings["SIGNOFF_VDD"])
    start_state = starting_state(runner, fit)
    delay = start_state["delay"]

    jobs = [lambda: settle(runner, fit, delay), lambda: check(runner, fit, start_state)]
    (record, start), late = parallel(jobs)
    run = "settling run"
    result = judge(record, vdd, run, start)
    say(f"run: {run} (phase-domain oscillator and divider fitted at this corner, "
        "transistor pfd, pump, filter and bias, modulator in co-simulation)")
    report(result, run, "settle_locked")

    say("run: transistor check (every block on transistors, ten reference cycles from lock, "
        "first divider edge preset late)")
    say(f"check_late_lag_ns = {late['lag'] * 1e9:.4f}")
    say(f"check_late_charge_fc = {late['charge'] * 1e15:.2f}")
    say(f"check_late_cycles = {late['cycles']}")
    say(f"transistor_count_ok = {int(late['miscounts'] == 0)}")
    right_sign = late["charge"] > 0
    say(f"transistor_correction_ok = {int(right_sign)}")

    # the two runs stand in for one only when both show lock
    say("run: locked is the settling run's lock and the transistor check")
    say(f"locked = {int(result.locked and late['miscounts'] == 0 and right_sign)}")
    return result


def main():
    settings = environment()
    if settings["mode"] == "prepare":
        prepare(settings)
    runner = Runner(settings)
    fit = fit_oscillator(runner)
    if settings["mode"] == "ci":
        two_runs(runner, fit)
        return

    start_state = starting_state(runner, fit)
    run = "whole transistor run"
    record, start = whole(runner, fit, start_state)
    result = judge(record, float(settings["SIGNOFF_VDD"]), run, start)
    say(f"run: {run} (every block on transistors, modulator in co-simulation)")
    report(result, run)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
