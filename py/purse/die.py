"""One Monte Carlo die of the IHP SG13G2 kit: global AND local variation together.

The kit's corner files offer, per device family, a `*_stat` section (global
process variation: one gauss draw per run of each corner parameter) and a
`*_mismatch` section (local variation: per-instance agauss draws on delvto,
factuo, W, L, qarea, rsh, ...), but no section with both. A real die has both,
so `die_model_lines(seed)` builds that section from the kit's own text, read
at run time (nothing of the kit is copied into this repository):

    for each corner file (MOSlv, MOShv, HBT, RES, CAP):
      the stat section's `.param` lines   (the *_norm centre values)
      the stat section's `*_stat.lib`     (mc_* = gauss(*_norm, sigma); * = mc_*)
      the mismatch section's `.include`s  (*_mismatch.lib: the *_mm sigmas, and
                                           *_mod_mismatch.lib: the models with
                                           per-instance agauss draws)
    instead of the stat section's plain `*_mod.lib`.

Why that is consistent (read from the kit files): the `*_mod.lib` and
`*_mod_mismatch.lib` files are the same models except that the latter draws
w, l, delvto, factuo (MOS), qarea (HBT), nsmm_* (r3_cmc resistors) and
cap_carea_mm (MIM) per instance; both read the same global parameters
(sg13g2_lv_nmos_vfbo, vbic_is, rsh_rhigh, cap_carea, ...), which the stat file
sets from its gauss draws. The mismatch section's own `.param` lines (the plain
centre values, without _norm) are left out, because the stat file defines
those names; the *_mismatch.lib files define only *_mm names. `_check` asserts
that no name is defined by both the stat side and the mismatch side.

`.option seed=N` (N >= 1) makes a die reproducible; see die_seed().
"""
import os
import re

from purse import ngspice

# corner file -> (stat section, mismatch section); typical centre for both.
FILES = [
    ("cornerMOSlv.lib", "mos_tt_stat", "mos_tt_mismatch"),
    ("cornerMOShv.lib", "mos_tt_stat", "mos_tt_mismatch"),
    ("cornerHBT.lib", "hbt_typ_stat", "hbt_typ_mismatch"),
    ("cornerRES.lib", "res_typ_stat", "res_typ_mismatch"),
    ("cornerCAP.lib", "cap_typ_stat", "cap_typ_mismatch"),
]

_PARAM_NAME = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=", re.I)


def die_seed(base, k):
    """Seed of die k (0 <= k < 1000) of a Monte Carlo run with base seed base >= 0.

    die_seed(base, k) = base*1000 + k + 1: always >= 1 (ngspice ignores seed 0),
    distinct for every (base, k) pair, and the same base gives the same dies.
    """
    if not (isinstance(base, int) and isinstance(k, int)) or base < 0 or not 0 <= k < 1000:
        raise ValueError(f"die_seed needs integers base >= 0 and 0 <= k < 1000, got {base!r}, {k!r}")
    return base * 1000 + k + 1


def _logical_lines(path):
    """Lines of a SPICE file with '+' continuations joined and comments dropped."""
    out = []
    with open(path, errors="replace") as f:
        for raw in f:
            line = raw.rstrip("\n")
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+") and out:
                out[-1] += " " + s[1:]
            else:
                out.append(s)
    return out


def _section(lines, name, path):
    """Logical lines between `.lib name` and `.endl name` of a corner file."""
    start = end = None
    for i, s in enumerate(lines):
        w = s.split()
        if len(w) >= 2 and w[0].lower() == ".lib" and w[1].lower() == name.lower():
            start = i
        elif start is not None and w and w[0].lower() == ".endl":
            end = i
            break
    if start is None or end is None:
        raise FileNotFoundError(f"section {name} not found in {path}")
    return lines[start + 1:end]


def _is(s, word):
    return s.split()[0].lower() == word if s.split() else False


def _inc(s):
    """The file name of an `.include` line."""
    return s.split(None, 1)[1].strip().strip("'\"")


def _params(lines):
    return {m.group(1).lower() for s in lines for m in [_PARAM_NAME.match(s)] if m}


def _file_part(cfile, stat, mism, models):
    path = os.path.join(models, cfile)
    lines = _logical_lines(path)
    st, mm = _section(lines, stat, path), _section(lines, mism, path)
    params = [s for s in st if _is(s, ".param")]
    st_inc = [_inc(s) for s in st if _is(s, ".include")]
    mm_inc = [_inc(s) for s in mm if _is(s, ".include")]
    stat_libs = [f for f in st_inc if f.endswith("_stat.lib")]
    if len(stat_libs) != 1:
        raise ValueError(f"{path} {stat}: expected one *_stat.lib include, found {st_inc}")
    # the stat section's plain model files must be exactly the mismatch
    # section's *_mod_mismatch files without the suffix (same devices).
    plain = sorted(f for f in st_inc if f not in stat_libs)
    mod_mm = sorted(f.replace("_mod_mismatch.lib", "_mod.lib") for f in mm_inc
                    if f.endswith("_mod_mismatch.lib"))
    if plain != mod_mm:
        raise ValueError(f"{path}: {stat} models {plain} do not match {mism} models {mm_inc}")
    _check(path, params, os.path.join(models, stat_libs[0]),
           [os.path.join(models, f) for f in mm_inc if not f.endswith("_mod_mismatch.lib")])
    incs = [stat_libs[0]] + mm_inc
    return params, [f".include {os.path.join(models, f)}" for f in incs]


def _check(path, params, stat_lib, mm_libs):
    """No name set by the stat side (section params, stat.lib) is set by a mismatch param file."""
    stat_names = _params(params) | _params(_logical_lines(stat_lib))
    for f in mm_libs:
        both = stat_names & _params(_logical_lines(f))
        if both:
            raise ValueError(f"{path}: {sorted(both)} defined by both {stat_lib} and {f}")


def die_model_lines(seed, models=None, parts=("stat", "mismatch")):
    """Model text of one Monte Carlo die (global + local variation), seeded.

    parts=("mismatch",) builds the mismatch-only die (kit `*_mismatch` sections,
    no global spread); it exists for tests that must tell the two apart.
    """
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"die seed must be an integer >= 1 (ngspice ignores 0), got {seed!r}")
    models = models or ngspice.models_dir()
    out = [f"* purse_die: one Monte Carlo die, seed {seed}, parts {'+'.join(parts)}",
           f".option seed={seed}"]
    for cfile, stat, mism in FILES:
        out.append(f"* {cfile}: {stat} params + stat, {mism} includes")
        if "stat" in parts:
            params, incs = _file_part(cfile, stat, mism, models)
            out += params + incs
        else:  # mismatch only: the kit section as is, via .lib
            out.append(f".lib {os.path.join(models, cfile)} {mism}")
    return "\n".join(out)
