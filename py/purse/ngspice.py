"""Run ngspice decks on the IHP SG13G2 kit and collect named measurements.

A bench deck is a template: `{MODELS}` is replaced by the model-library lines of
a corner, `{TEMP}` by its temperature, and `{NETLIST}` by `.include` lines of the
block's subcircuits. Its .control block prints one line per measurement:

    echo "MEAS name=$&value"

and Python collects them by name (never by column position).
"""
import os
import re
import shutil
import subprocess

from purse import kit

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

_MEAS = re.compile(r"^MEAS\s+([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def cores():
    """The number of cores this process may run on (its affinity: taskset, a CI runner's share),
    not the machine's (os.cpu_count()); the default job count of the parallel runs. The set is
    never empty, so no fallback is needed."""
    return len(os.sched_getaffinity(0))


class SimError(Exception):
    """ngspice failed, or a bench printed no (or a malformed) measurement. `meas`: the MEAS values
    the run printed before it failed ({} when none), for a bench that can read a partial analysis
    (e.g. a DC sweep that stopped part-way, whose points so far are solutions)."""

    def __init__(self, msg, meas=None):
        super().__init__(msg)
        self.meas = dict(meas or {})


def kit_dir():
    """The kit's ngspice folder (models/, osdi/); SimError with the reason if the kit is
    not the one the blocks are drawn in or is not installed."""
    try:
        return str(kit.path("libs.tech", "ngspice"))
    except kit.KitError as e:
        raise SimError(str(e)) from None


def models_dir():
    return os.path.join(kit_dir(), "models")


def require_tools():
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH (see README: tools from the machine)")
    osdi = os.path.join(kit_dir(), "osdi")
    for f in OSDI:
        if not os.path.isfile(os.path.join(osdi, f)):
            raise SimError(f"kit model {f} not found under {osdi}")


def model_lines(corner):
    """`.lib` lines for one corner of the spec (a dict with mos/hbt/res/cap).

    mos == "purse_die": one Monte Carlo die (purse.die), seeded by corner["seed"]
    (corner["parts"] = ("mismatch",): local variation only, for analyses).
    """
    mos = corner["mos"]
    if mos == "purse_die":
        from purse.die import die_model_lines
        if corner.get("seed") is None:
            raise SimError("corner purse_die (mc_die) needs a 'seed' in the corner dict "
                           "(a copy per die, seed = purse.die.die_seed(base, k))")
        return die_model_lines(corner["seed"], parts=tuple(corner.get("parts", ("stat", "mismatch"))))
    models = models_dir()
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerHBT.lib {corner['hbt']}",
        f".lib {models}/cornerRES.lib {corner['res']}",
        f".lib {models}/cornerCAP.lib {corner['cap']}",
    ])


def osdi_control():
    """A .control block that loads the kit's compiled models before parsing."""
    osdi = os.path.join(kit_dir(), "osdi")
    lines = "\n".join(f"pre_osdi {os.path.join(osdi, f)}" for f in OSDI)
    # one thread per ngspice (benches run in parallel processes): OMP_NUM_THREADS
    # alone does not stop the OSDI models from running two threads that spin
    return f".control\nset num_threads=1\n{lines}\n.endc\n"


def render(template, corner, temp=None, includes=(), extra=None):
    """Fill a bench template for a corner; extra maps {KEY} to text."""
    text = template.replace("{MODELS}", model_lines(corner))
    text = text.replace("{TEMP}", str(corner["temp_C"] if temp is None else temp))
    text = text.replace("{NETLIST}", "\n".join(f".include {os.path.abspath(p)}" for p in includes))
    for k, v in (extra or {}).items():
        text = text.replace("{" + k + "}", str(v))
    left = re.findall(r"\{[A-Z_]+\}", text)
    if left:
        raise SimError(f"template placeholders not filled: {sorted(set(left))}")
    if "pre_osdi" in text:
        return text
    title, _, body = text.partition("\n")        # line 1 of a deck is its title
    return f"{title}\n{osdi_control()}{body}"


def run(deck_text, workdir, name="bench"):
    """Run one deck in workdir; return {name: float} of its MEAS lines. The work is
    bounded by the deck's own counts (itl1/itl2/itl4, steps), never by seconds."""
    require_tools()
    os.makedirs(workdir, exist_ok=True)
    workdir = os.path.abspath(workdir)
    deck = os.path.join(workdir, name + ".cir")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    env = kit.env()
    env.setdefault("OMP_NUM_THREADS", "1")     # parallel over processes, not threads
    p = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=env, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(p.stdout + p.stderr)
    meas = parse(p.stdout)
    if p.returncode != 0 or not meas:
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        raise SimError(f"{deck}: ngspice exit {p.returncode}, {len(meas)} measurements; log {log}\n{tail}", meas)
    return meas


def parse(stdout):
    """MEAS lines to a dict; a value ngspice could not compute raises SimError."""
    out = {}
    for line in stdout.splitlines():
        m = _MEAS.match(line.strip())
        if not m:
            continue
        name, val = m.groups()
        try:
            out[name] = float(val)
        except ValueError:
            raise SimError(f"measurement {name} has no value ({val!r}): a .meas failed") from None
    return out
