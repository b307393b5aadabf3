"""Load a block's specification table and check it for self-consistency."""
import math
import os
import re

import yaml

ROW_KEYS = {"description", "unit", "resolution", "min", "typ", "max", "conditions", "corners",
            "optional_corners", "derivation", "target", "paper", "revised", "corner_limits"}
REQUIRED_ROW_KEYS = ROW_KEYS - {"corner_limits"}
CORNER_KEYS = {"mos", "hbt", "res", "cap", "temp_C", "role"}
KIT_SECTIONS = {
    "mos": {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"},
    "hbt": {"hbt_typ", "hbt_bcs", "hbt_wcs"},
    "res": {"res_typ", "res_bcs", "res_wcs"},
    "cap": {"cap_typ", "cap_bcs", "cap_wcs"},
}
PROJECT_SECTIONS = {"purse_die"}
TOP_KEYS = {"block", "version", "hand_analysis", "units", "corners", "views", "rows"}


class SpecError(Exception):
    """A malformed or inconsistent specification."""


def load(path):
    """Read a spec file; raise SpecError with a clear message on bad input."""
    if not os.path.isfile(path):
        raise SpecError(f"spec file not found: {path}")
    with open(path) as f:
        try:
            spec = yaml.safe_load(f)
        except yaml.YAMLError as e:
            raise SpecError(f"{path}: not valid YAML: {' '.join(str(e).split())}") from None
    if not isinstance(spec, dict) or not isinstance(spec.get("rows"), dict) \
            or not isinstance(spec.get("corners"), dict):
        raise SpecError(f"{path}: needs top-level 'rows' and 'corners' (mappings)")
    if not isinstance(spec.get("block"), str) or not spec["block"]:
        raise SpecError(f"{path}: needs a top-level 'block' (the block's name)")
    for kind in ("rows", "corners"):
        bad = [n for n, x in spec[kind].items() if not isinstance(x, dict)]
        if bad:
            raise SpecError(f"{path}: {kind} {', '.join(map(str, bad))}: not a mapping")
    spec["_path"] = path
    return spec


def _finite(v):
    """A limit that can be held: a number, not a bool, NaN or an infinity."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def limits(row, corner):
    """(min, max) of a row at a corner, with any corner override applied."""
    lo, hi = row.get("min"), row.get("max")
    over = (row.get("corner_limits") or {}).get(corner, {})
    return over.get("min", lo), over.get("max", hi)


def hand_anchors(spec, root="."):
    """The section anchors (H1, H2, ...) of the spec's hand analysis; None if it is missing."""
    ha = os.path.join(root, spec.get("hand_analysis", ""))
    if not os.path.isfile(ha):
        return None
    with open(ha) as f:
        return set(re.findall(r'<a id="(H\d+)"', f.read()))


def consistency_errors(spec, root="."):
    """Return a list of self-consistency problems (empty when the spec is sound)."""
    errs = []
    extra = sorted(set(spec) - TOP_KEYS - {"_path"})
    if extra:
        errs.append(f"unknown top-level keys {extra} (keys: {sorted(TOP_KEYS)})")
    units = set(spec.get("units") or [])
    corners = spec["corners"]
    for name, c in corners.items():
        if set(c) != CORNER_KEYS:
            errs.append(f"corner {name}: keys {sorted(c)} != {sorted(CORNER_KEYS)}")
            continue
        for kind, allowed in KIT_SECTIONS.items():
            if c[kind] not in allowed | PROJECT_SECTIONS:
                errs.append(f"corner {name}: {kind} section {c[kind]!r} is not a kit section")
        if c["mos"] in KIT_SECTIONS["mos"] and name != c["mos"]:
            errs.append(f"corner {name}: must be named as its kit MOS section {c['mos']}")
        if not -55 <= c["temp_C"] <= 150:
            errs.append(f"corner {name}: temperature {c['temp_C']} out of range")
    roles = [c.get("role") for c in corners.values()]
    if roles.count("typical") != 1 or roles.count("extreme") < 2:
        errs.append("need one typical corner and at least two extreme corners")
    anchors = hand_anchors(spec, root)
    if anchors is None:
        errs.append(f"hand analysis {os.path.join(root, spec.get('hand_analysis', ''))} not found")
        anchors = set()
    for name, r in spec["rows"].items():
        missing = REQUIRED_ROW_KEYS - set(r)
        extra = set(r) - ROW_KEYS
        if missing:
            errs.append(f"row {name}: missing {sorted(missing)}")
            continue
        if extra:
            errs.append(f"row {name}: unknown keys {sorted(extra)}")
        if r["unit"] not in units:
            errs.append(f"row {name}: unit {r['unit']!r} not in units")
        res = r["resolution"]
        if not isinstance(res, (int, float)) or isinstance(res, bool) or not res > 0:
            errs.append(f"row {name}: resolution must be a positive number, got {res!r}")
        lo, typ, hi = r["min"], r["typ"], r["max"]
        if lo is None and hi is None:
            errs.append(f"row {name}: no limit on either side")
        nums = [v for v in (lo, typ, hi) if v is not None]
        if any(not _finite(v) for v in nums):
            errs.append(f"row {name}: min/typ/max must be numbers or null")
        elif nums != sorted(nums):
            errs.append(f"row {name}: min <= typ <= max violated ({lo}, {typ}, {hi})")
        if not r["corners"]:
            errs.append(f"row {name}: no required corner")
        for c in list(r["corners"]) + list(r["optional_corners"] or []):
            if c not in corners:
                errs.append(f"row {name}: unknown corner {c}")
        if set(r["corners"]) & set(r["optional_corners"] or []):
            errs.append(f"row {name}: corner both required and optional")
        for c, o in (r.get("corner_limits") or {}).items():
            if c not in r["corners"] + list(r["optional_corners"] or []):
                errs.append(f"row {name}: corner_limits for unused corner {c}")
            if not isinstance(o, dict):
                errs.append(f"row {name}: corner_limits at {c} is not a mapping")
                continue
            if not o.get("reason"):
                errs.append(f"row {name}: corner_limits at {c} without a reason")
            if set(o) - {"min", "max", "reason"} or not {"min", "max"} & set(o):
                errs.append(f"row {name}: corner_limits at {c} must give min and/or max (and a reason), "
                            f"got keys {sorted(o)}")
            if any(not _finite(o[k]) for k in ("min", "max") if k in o):
                errs.append(f"row {name}: corner_limits at {c}: a limit must be a number")
        for h in re.findall(r"H\d+", str(r["derivation"])):
            if h not in anchors:
                errs.append(f"row {name}: derivation {h} has no anchor in {spec.get('hand_analysis')}")
        if not re.findall(r"H\d+", str(r["derivation"])):
            errs.append(f"row {name}: derivation names no hand-analysis section")
        rev = r["revised"]
        if rev is not None and (not isinstance(rev, str) or len(rev.split()) < 5):
            errs.append(f"row {name}: revised must be null or a written reason")
    return errs
