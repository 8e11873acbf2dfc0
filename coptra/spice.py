"""Running ngspice on ASAP7 for the benches.

Under signoff the corner header and the cell netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it (make targets, design work)
the same header is written here from the locked corner table, and the cells
are read straight from spice/.
"""
import glob
import os
import re
import resource
import subprocess
import threading
import tomllib

import numpy as np

from coptra import kitcells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK_ROOT, "asap7", "models", "osdi", "bsimcmg.osdi")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
KIT_CELLS = "asap7_cells.sp"


# Trap stalled ("timestep too small") in the divider and in the loop as the
# kit cells' fast schematic edges and the detector's regeneration met, at a
# different edge for each small change of the deck. Gear ran through at about
# the same cost.
OPTIONS = ".option method=gear reltol=1e-4 klu\n"


class SimulationError(RuntimeError):
    pass


def corners():
    with open(os.path.join(ROOT, "signoff", "coptra.limits.toml"), "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner():
    """The active corner: process, vdd, temp and params."""
    table = corners()[corner_name()]
    params = dict(table.get("params", {}))
    for key in list(params):
        value = os.environ.get("SIGNOFF_" + key.upper())
        if value:
            params[key] = float(value)
    vdd = float(os.environ.get("SIGNOFF_VDD", table["vdd"]))
    temp = float(os.environ.get("SIGNOFF_TEMP", table["temp"]))
    return {"name": corner_name(), "process": table["process"], "vdd": vdd, "temp": temp, **params}


def header():
    """Model include, temperature and the corner's .params."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        with open(path) as handle:
            return handle.read()
    c = corner()
    models = os.path.join(PDK_ROOT, "asap7", "models", "ngspice", MODELS[c["process"]])
    lines = [f"* {c['name']}", f".include {models}", ".option seed=1", f".temp {c['temp']:g}",
             f".param vdd={c['vdd']:g}", f".param cscale={c['cscale']:g}",
             f".param rscale={c['rscale']:g}", f".param cwire={c['cwire']:g}",
             f".include {wire_include()}"]
    return "\n".join(lines) + "\n"


def wire_include():
    """The wire-load setting outside signoff: COPTRA_WIRE names signoff/wire_NAME.sp, nominal by default."""
    path = os.path.join(ROOT, "signoff", f"wire_{os.environ.get('COPTRA_WIRE', 'nominal')}.sp")
    if not os.path.exists(path):
        raise SimulationError(f"no wire-load setting {path}")
    return path


def cells():
    """The project's leaf subcircuits."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        with open(path) as handle:
            return handle.read()
    parts = []
    for name in sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp"))):
        if os.path.basename(name) in ("dco.sp", "coptra_analog.sp"):
            continue
        with open(name) as handle:
            parts.append(handle.read())
    return "\n".join(parts)


def level(name):
    """A level above the leaf cells (dco.sp, coptra_analog.sp), read from spice/."""
    with open(os.path.join(ROOT, "spice", name)) as handle:
        return handle.read()


def kit_cells():
    """File name of the kit cells' ngspice copy, which run() writes beside every deck that includes it."""
    return KIT_CELLS


_kit_lock = threading.Lock()
_kit_text = []


def _write_kit_cells(folder):
    # Each run folder holds its own copy, so that no bench or run reads a
    # file that another one wrote.
    with _kit_lock:
        if not _kit_text:
            _kit_text.append(kitcells.netlist())
        path = os.path.join(folder, KIT_CELLS)
        partial = path + ".partial"
        with open(partial, "w") as handle:
            handle.write(_kit_text[0])
        os.replace(partial, path)


def _write_spiceinit(folder):
    # Threads of one bench share a folder, and an ngspice run starting while
    # another thread truncates the file would start without the OSDI models.
    with _kit_lock:
        path = os.path.join(folder, ".spiceinit")
        partial = path + ".partial"
        with open(partial, "w") as handle:
            handle.write(f"set num_threads=1\nosdi {OSDI}\n")
        os.replace(partial, path)


def run_folder(name):
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "runs", corner_name())
    folder = os.path.join(base, name)
    os.makedirs(folder, exist_ok=True)
    return folder


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# CPU seconds of each finished run, by the path of its deck
RUN_CPU = {}


def run_cpu(folder, name):
    """CPU seconds, user and system, of the last finished run of the deck name in folder."""
    return RUN_CPU[os.path.join(folder, name + ".sp")]


# The loop bench's transistor runs are the longest path of a sign-off run, so
# every other ngspice run yields the processor to them; that bench sets 0.
NICENESS = 5


def run(deck, folder, name="deck", stops=False):
    """Run one ngspice deck in batch mode; return the log text.

    The deck's .control block must end with 'quit'. A run counts as failed on a
    non-zero exit, an error line, or a log without 'ngspice done' (ngspice can
    abort an analysis and still exit 0). With stops, a deck that halts its
    analysis with 'stop when' may print the two 'simulation interrupted' lines
    that follow each 'condition met' line.
    """
    path = os.path.join(folder, name + ".sp")
    if KIT_CELLS in deck:
        _write_kit_cells(folder)
    with open(path, "w") as handle:
        handle.write(deck)
    _write_spiceinit(folder)
    # the run's own CPU time comes from waiting on it directly, because the
    # totals of reaped children mix the runs of a bench's threads
    streams = [os.path.join(folder, name + suffix) for suffix in (".stdout", ".stderr")]
    with open(streams[0], "w") as stdout, open(streams[1], "w") as stderr:
        process = subprocess.Popen(["nice", "-n", str(NICENESS), "ngspice", "-b", name + ".sp"], cwd=folder,
                                   stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU[path] = usage.ru_utime + usage.ru_stime
    log = ""
    for stream in streams:
        with open(stream) as handle:
            log += handle.read()
        os.remove(stream)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    # gmin stepping prints "singular matrix" on its way and recovers, so only
    # error lines and aborted analyses count
    lines = log.splitlines()
    bad = [line for line in lines
           if re.search(r"^\s*error\b|simulation interrupted|timestep too small|aborted", line, re.I)]
    if stops:
        met = sum(1 for line in lines if re.search(r"condition met: stop", line))
        halted = [line for line in bad if re.match(r"^\s*(tran )?simulation interrupted\s*$", line)]
        if len(halted) <= 2 * met:
            bad = [line for line in bad if line not in halted]
    if process.returncode != 0 or bad or not re.search(r"ngspice(-\d+)? done", log):
        raise SimulationError(f"{path}: ngspice failed (exit {process.returncode}): {bad[:3]}")
    return log


def measures(log):
    """name = value lines of meas and print output."""
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def require(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"measure found nothing: {missing}")
    return [values[name] for name in names]


def read_table(path):
    """Columns of a wrdata file; ngspice repeats the time column before each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path}: empty wrdata file")
    return data[:, 0], data[:, 1::2]


def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level in the chosen direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_raw(path):
    """Vectors of a binary ngspice raw file (one real transient plot), as {name: array}."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    text = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(text):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            names = [entry.split()[1].lower() for entry in text[index + 1:] if entry.strip()]
            break
    count = int(fields.get("no. points", 0))
    if "complex" in fields.get("flags", "") or not names or count == 0:
        raise SimulationError(f"{path}: unexpected raw file header {fields}")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size < count * len(names):
        raise SimulationError(f"{path}: raw file cut short")
    data = data[:count * len(names)].reshape(count, len(names))
    return {name: data[:, column] for column, name in enumerate(names)}
