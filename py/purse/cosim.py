"""Co-simulation of the purse_sup3v3 controller RTL inside ngspice (XSPICE d_cosim).

build_ctrl() turns blocks/purse_sup3v3/rtl/*.v into a shared library with
ngspice's `vlnggen` script (Verilator + g++), incrementally: a stamp file holds a
hash of the sources, the parameter overrides and the tool versions.
patched_rtl() copies the RTL folder with a planted test bug (tests/faults/)
for build_ctrl(rtl_dir=...).
ctrl_instance() returns the SPICE text of one controller instance: adc_bridge
per input, the d_cosim element, dac_bridge per output.  The bridges and the
d_cosim model are ideal interface elements of the co-simulation and belong to
the bench level (like the digital model itself), never inside a block subcircuit.

What vlnggen needs (found out on ngspice-45 + Verilator 5.046):
  * `ngspice -b <scripts>/vlnggen -- <verilator args> top.v other.v`: the `--`
    stops ngspice from parsing the Verilator options itself;
  * the .so is named after the first `.v` argument and written to the working
    folder (with <base>_obj_dir/); an `inputs.h` in that folder makes it quit;
  * all arguments go to Verilator unchanged, so `-I<rtl>` (for
    mgray_table.vh), `--top-module` and `-G` overrides pass through.  String
    quotes do not survive ngspice's `shell`, so the -G options go into a
    Verilator command file (`-f`), where `\\"` escapes them;
  * ngspice exits 0 even when Verilator fails: success = a fresh .so.
  * The d_cosim port order is the member order of Verilator's Vlng.h (as
    vlnggen copies it into inputs.h / outputs.h), NOT the Verilog declaration
    order (Verilator groups ports by C type: 1-bit, then wider).  It is read
    back from those headers and stored in <so>.ports.json; buses MSB first.
"""
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess

from . import patches

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = os.path.join(ROOT, "blocks", "purse_sup3v3", "rtl")
TOP = "purse_sup3v3_ctrl"
SOURCES = ["purse_sup3v3_ctrl.v", "purse_sup3v3_enc.v", "mgray_table.vh"]
VERILOG = ["purse_sup3v3_ctrl.v", "purse_sup3v3_enc.v"]   # first one names the .so

INPUTS = ["clk", "por_n", "good", "cmp", "tm_trim", "scs_n", "sclk", "sdi"]
OUTPUTS = ["rst_rel", "osc_en", "hyst_dis", "cal_n", "cell_en", "fine", "sdo", "id_valid"]

_VL_DATA = re.compile(r"VL_DATA\(\s*(\d+)\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)")


class CosimError(Exception):
    """A co-simulation build or instantiation problem."""


def patched_rtl(patch, dst):
    """A copy of the RTL folder in dst with `patch` (a deliberate test bug, tests/faults/*.patch,
    paths relative to the RTL folder) applied; returns the copy's folder.  Raises CosimError
    when the fault cannot be planted (purse.patches.patched_copy): it fails its check."""
    try:
        return str(patches.patched_copy(RTL, dst, patch, "the RTL"))
    except patches.PatchError as e:
        raise CosimError(str(e)) from None


def vlnggen_path():
    """vlnggen script: $PURSE_VLNGGEN, else <ngspice prefix>/share/ngspice/scripts/vlnggen."""
    p = os.environ.get("PURSE_VLNGGEN")
    if p:
        return p
    ng = shutil.which("ngspice")
    if ng:
        cand = os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(ng))),
                            "share", "ngspice", "scripts", "vlnggen")
        if os.path.isfile(cand):
            return cand
    return "/usr/local/share/ngspice/scripts/vlnggen"


def require_tools():
    missing = [t for t in ("ngspice", "verilator", "g++") if shutil.which(t) is None]
    if missing:
        raise CosimError("co-simulation build needs %s on PATH (ngspice with XSPICE, Verilator, g++)"
                         % ", ".join(missing))
    if not os.path.isfile(vlnggen_path()):
        raise CosimError(f"ngspice script vlnggen not found at {vlnggen_path()} "
                         "(set PURSE_VLNGGEN to its path)")


def _tool_version(cmd):
    try:
        return subprocess.run(cmd, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "?"


def _param_args(params):
    out = []
    for k, v in sorted((params or {}).items()):
        if not re.fullmatch(r"[A-Za-z_]\w*", k):
            raise CosimError(f"bad parameter name {k!r}")
        if isinstance(v, bool) or not isinstance(v, (int, str)):
            raise CosimError(f"parameter {k}: only int or str values, got {v!r}")
        if isinstance(v, str):
            if '"' in v or "\\" in v or "\n" in v:
                raise CosimError(f"parameter {k}: unsupported characters in {v!r}")
            out.append(f'-G{k}=\\"{v}\\"')      # command-file escape of a Verilog string
        else:
            out.append(f"-G{k}={v}")
    return out


def _stamp(params, rtl_dir):
    h = hashlib.sha256()
    for f in SOURCES:
        h.update(f.encode() + b"\0" + open(os.path.join(rtl_dir, f), "rb").read() + b"\0")
    h.update(json.dumps(sorted((params or {}).items())).encode())
    h.update(open(vlnggen_path(), "rb").read())
    h.update(_tool_version(["verilator", "--version"]).encode())
    h.update(_tool_version(["ngspice", "-v"]).encode())
    return h.hexdigest()


def _read_ports(hfile):
    ports = []
    for size, name, msb, lsb in _VL_DATA.findall(open(hfile).read()):
        ports.append((name, int(msb), int(lsb)))
    return ports


def build_ctrl(out_dir, params=None, rtl_dir=RTL, force=False):
    """Build the controller into out_dir/purse_sup3v3_ctrl.so; return its path.

    params: Verilog parameter overrides, e.g. {"STRETCH_CYCLES": 100}.
    rtl_dir: the RTL folder, default the product's; a patched copy
    (patched_rtl()) builds a controller with a planted test bug.  Rebuilds
    only when a source, the parameters or the tool versions changed (stamp
    file).  Use one out_dir per parameter set and RTL folder.
    """
    require_tools()
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    # benches in parallel processes may ask for the same build: one builds, the others wait
    # for it and find it fresh
    with open(os.path.join(out_dir, TOP + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _build_locked(out_dir, params, rtl_dir, force)


def _build_locked(out_dir, params, rtl_dir, force):
    so = os.path.join(out_dir, TOP + ".so")
    stamp_file = os.path.join(out_dir, TOP + ".stamp")
    ports_file = so + ".ports.json"
    stamp = _stamp(params, rtl_dir)
    if (not force and os.path.isfile(so) and os.path.isfile(ports_file)
            and os.path.isfile(stamp_file) and open(stamp_file).read().strip() == stamp):
        return so
    if os.path.exists(os.path.join(out_dir, "inputs.h")):
        raise CosimError(f"{out_dir}/inputs.h exists: vlnggen refuses to run there; remove it")
    objdir = os.path.join(out_dir, TOP + "_obj_dir")
    shutil.rmtree(objdir, ignore_errors=True)
    for f in (so, stamp_file, ports_file):
        if os.path.exists(f):
            os.remove(f)
    vc = os.path.join(out_dir, TOP + ".vc")
    with open(vc, "w") as f:
        # -Wno-fatal: a -G integer override widens e.g. STRETCH_CYCLES - 2 to 32 bits
        # (WIDTHTRUNC); warnings stay visible in the build log.
        f.write("\n".join(_param_args(params) + ["-Wno-fatal"]) + "\n")
    cmd = ["ngspice", "-b", vlnggen_path(), "--", "-f", vc, "-I" + rtl_dir,
           "--top-module", TOP] + [os.path.join(rtl_dir, v) for v in VERILOG]
    log = os.path.join(out_dir, TOP + ".build.log")
    p = subprocess.run(cmd, cwd=out_dir, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    if not os.path.isfile(so):
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-20:])
        raise CosimError(f"vlnggen did not produce {so} (log {log}):\n{tail}")
    ins = _read_ports(os.path.join(objdir, "inputs.h"))
    outs = _read_ports(os.path.join(objdir, "outputs.h"))
    if sorted(n for n, _, _ in ins) != sorted(INPUTS) or sorted(n for n, _, _ in outs) != sorted(OUTPUTS):
        raise CosimError(f"unexpected controller ports: inputs {ins}, outputs {outs}")
    with open(ports_file, "w") as f:
        json.dump({"inputs": ins, "outputs": outs}, f, indent=1)
    with open(stamp_file, "w") as f:
        f.write(stamp + "\n")
    return so


def port_bits(so_path):
    """(input bits, output bits) in d_cosim order: names like 'clk', 'cell_en15'."""
    pf = so_path + ".ports.json"
    if not os.path.isfile(pf):
        raise CosimError(f"{pf} missing: build the library with build_ctrl()")
    d = json.load(open(pf))

    def bits(ports):
        out = []
        for name, msb, lsb in ports:
            if msb == 0 and lsb == 0:
                out.append(name)
            else:
                out += [f"{name}{i}" for i in range(msb, lsb - 1, -1)]
        return out
    return bits(d["inputs"]), bits(d["outputs"])


def digital_node(port, name="ctrl"):
    """The digital (event) node of a controller port bit inside ctrl_instance()."""
    return f"{name}_d_{port}"


def ctrl_instance(so_path, nets, vddl_level=1.2, name="ctrl", t_edge=1e-9, digital=()):
    """SPICE text of one controller instance (bench level).

    nets maps port bit names to circuit nets: 'clk', 'por_n', ..., 'cell_en15'
    ... 'cell_en0', 'fine5' ... 'fine0', 'sdo', ...  Every input needs a net;
    outputs without a net are left as unconnected digital nodes.  Inputs go
    through adc_bridge (threshold vddl/2), outputs through dac_bridge
    (0 / vddl_level, edges t_edge).  An input named in `digital` takes its
    net as a digital node instead (no bridge), e.g. a bench clock made of
    XSPICE digital gates.
    """
    ins, outs = port_bits(so_path)
    unknown = (set(nets) | set(digital)) - set(ins) - set(outs)
    if unknown:
        raise CosimError(f"unknown controller ports {sorted(unknown)}")
    if set(digital) - set(ins):
        raise CosimError(f"only inputs can be digital nets: {sorted(set(digital) - set(ins))}")
    miss = [p for p in ins if p not in nets]
    if miss:
        raise CosimError(f"controller inputs without a net: {miss}")
    vt = vddl_level / 2
    d = lambda p: nets[p] if p in digital else digital_node(p, name)
    lines = [f"* controller {name}: XSPICE d_cosim of {os.path.basename(so_path)} "
             f"(ports: inputs {' '.join(ins)}; outputs {' '.join(outs)})"]
    for p in ins:
        if p in digital:
            continue
        lines.append(f"a{name}_i_{p} [{nets[p]}] [{d(p)}] {name}_adc")
    lines.append(f"a{name} [{' '.join(d(p) for p in ins)}] [{' '.join(d(p) for p in outs)}] null {name}_dut")
    for p in outs:
        if p in nets:
            lines.append(f"a{name}_o_{p} [{d(p)}] [{nets[p]}] {name}_dac")
    lines.append(f'.model {name}_dut d_cosim simulation="{os.path.abspath(so_path)}"')
    lines.append(f".model {name}_adc adc_bridge(in_low={vt:g} in_high={vt:g})")
    lines.append(f".model {name}_dac dac_bridge(out_low=0 out_high={vddl_level:g} out_undef={vt:g} "
                 f"t_rise={t_edge:g} t_fall={t_edge:g})")
    return "\n".join(lines) + "\n"
