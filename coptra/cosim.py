"""The loop logic inside ngspice: the d_cosim library, its deck fragment and its event tables."""
import glob
import os
import re
import subprocess
import sys

from coptra import spice

LIBRARY = os.path.join(spice.ROOT, "build", "cosim", "coptra_cosim.so")


def vectors(node, width, msb_first=True):
    bits = range(width - 1, -1, -1) if msb_first else range(width)
    return [f"{node}{bit}" for bit in bits]


def ensure_library():
    """Build the d_cosim library when any RTL source is newer than it."""
    sources = glob.glob(os.path.join(spice.ROOT, "rtl", "*.sv")) + glob.glob(os.path.join(spice.ROOT, "rtl", "cosim", "*.sv"))
    if os.path.isfile(LIBRARY) and all(os.path.getmtime(LIBRARY) > os.path.getmtime(name) for name in sources):
        return
    subprocess.run([os.path.join(spice.ROOT, "scripts", "build_cosim.sh")], check=True, stdout=sys.stderr)


def logic(vector_file, delay="20p"):
    """coptra_ctrl in d_cosim, its register port from a d_source file, and bridges on the analog node names.

    Outputs reach analog nodes named after the codes (b0.., i0.., q0.., n0..)
    and hold, drst, lock, lost and gear.
    """
    port = vectors("wd", 16) + vectors("ad", 4) + ["we", "rstn"]
    din = vectors("wd", 16) + vectors("ad", 4) + ["we", "dfb", "dlate", "dearly", "rstn", "dclk"]
    codes = ["gear", "lost", "lock", "drst", "hold"] + vectors("n", 5) + vectors("q", 7) + vectors("i", 10) + vectors("b", 6)
    digital = ["d_" + name for name in codes]
    return (f"Aport [{' '.join(port)}] port\n"
            f".model port d_source(input_file=\"{vector_file}\")\n"
            "Asample [ref early late fb] [dclk dearly dlate dfb] sample\n"
            ".model sample adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)\n"
            f"Actrl [{' '.join(din)}] [{' '.join(digital)}] ctrl\n"
            f".model ctrl d_cosim(simulation=\"{LIBRARY}\" delay={delay})\n"
            f"Adrive [{' '.join(digital)}] [{' '.join(codes)}] drive\n"
            ".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)\n")


def read_events(path):
    """Level changes of the nodes in an eprint table, as {node: [(time, level)]}."""
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    if "Time or Step" not in lines:
        raise spice.SimulationError(f"{path}: no event table")
    start = lines.index("Time or Step") + 1
    names = []
    while start < len(lines) and lines[start]:
        names.append(lines[start].lower())
        start += 1
    changes = {name: [] for name in names}
    for line in lines[start:]:
        fields = line.split()
        if len(fields) != len(names) + 1 or not re.match(r"^[-+0-9.eE]+$", fields[0]):
            continue
        for name, value in zip(names, fields[1:]):
            level = value[0]
            if not changes[name] or changes[name][-1][1] != level:
                changes[name].append((float(fields[0]), level))
    if not names or not any(changes.values()):
        raise spice.SimulationError(f"{path}: empty event table")
    return changes


def rise_time(changes, name):
    """Time of the first rise of an event node, or None."""
    for time, level in changes.get(name, []):
        if level == "1":
            return time
    return None
