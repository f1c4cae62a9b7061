import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tech" / "template.toml"

GRID = 0.005
EPS = 1e-9


class TemplateError(ValueError):
    pass


SCHEMA = {
    "rules": None,
    "row": {"site": str, "site_width": float, "tracks": int, "height": float},
    "metal1": {"pitch": float, "offset": float, "rail_width": float, "rail_clearance": float},
    "metal2": {"pitch": float, "offset": float},
    "devices": {"gate_length": float, "activ_margin": float, "nmos_band": list, "pmos_band": list},
    "wells": {
        "nwell_edge": float,
        "nwell_top": float,
        "nwell_side": float,
        "psd_edge": float,
        "psd_top": float,
        "psd_side": float,
        "tgo_extension": float,
    },
    "taps": {"tap_cell": str, "tap_width": float, "tie_width": float, "column_pitch": float},
    "unit": {"wn": float, "wp": float},
}

RULES = [
    "Gat.a3", "Gat.a4", "Gat.b", "Gat.c", "Gat.d", "Act.b", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "V1.a", "V1.c", "V1.c1",
    "NW.a", "NW.b", "NW.c1", "NW.d1", "NW.e1", "NW.f1",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i1", "pSD.j1",
    "TGO.a", "TGO.e", "TGO.f", "LU.a", "LU.b",
]


@dataclass(frozen=True)
class Template:
    rules: dict
    site: str
    site_width: float
    tracks: int
    height: float
    m1_pitch: float
    m1_offset: float
    rail_width: float
    rail_clearance: float
    m2_pitch: float
    m2_offset: float
    gate_length: float
    activ_margin: float
    nmos_band: tuple
    pmos_band: tuple
    nwell_edge: float
    nwell_top: float
    nwell_side: float
    psd_edge: float
    psd_top: float
    psd_side: float
    tgo_extension: float
    tap_cell: str
    tap_width: float
    tie_width: float
    column_pitch: float
    wn: float
    wp: float

    def m1_tracks(self):
        count = int(math.floor((self.height - self.m1_offset) / self.m1_pitch + EPS)) + 1
        return [round(self.m1_offset + k * self.m1_pitch, 6) for k in range(count)]

    def m2_tracks(self, width):
        tracks = []
        x = self.m2_offset
        while x < width - EPS:
            tracks.append(round(x, 6))
            x += self.m2_pitch
        return tracks

    def sites(self, width):
        return int(round(width / self.site_width))

    @property
    def tap_gap(self):
        return self.column_pitch - self.tap_width

    @property
    def tie_reach(self):
        return (self.column_pitch - self.tie_width) / 2


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _typed(section, key, value, kind):
    where = f"[{section}] {key}"
    if kind is float:
        if not _number(value):
            raise TemplateError(f"{where} must be a number, not {value!r}")
        return float(value)
    if kind is int:
        if not isinstance(value, int) or isinstance(value, bool):
            raise TemplateError(f"{where} must be an integer, not {value!r}")
        return value
    if kind is str:
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{where} must be a name, not {value!r}")
        return value
    if kind is list:
        if not (isinstance(value, list) and len(value) == 2 and all(_number(v) for v in value)):
            raise TemplateError(f"{where} must be a pair of numbers [low, high], not {value!r}")
        low, high = float(value[0]), float(value[1])
        if high <= low:
            raise TemplateError(f"{where} must run from low to high, not {value!r}")
        return (low, high)
    raise TemplateError(f"{where}: unknown type")


def parse(data):
    fields = {}
    for section, keys in SCHEMA.items():
        if section not in data:
            raise TemplateError(f"missing section [{section}]")
        if not isinstance(data[section], dict):
            raise TemplateError(f"[{section}] must be a table")
        if keys is None:
            continue
        for key, kind in keys.items():
            if key not in data[section]:
                raise TemplateError(f"missing key [{section}] {key}")
            fields[(section, key)] = _typed(section, key, data[section][key], kind)
        extra = sorted(set(data[section]) - set(keys))
        if extra:
            raise TemplateError(f"unknown key [{section}] {extra[0]}")

    rules = {}
    for name in RULES:
        if name not in data["rules"]:
            raise TemplateError(f"missing rule [rules] {name}")
        rules[name] = _typed("rules", name, data["rules"][name], float)
        if rules[name] <= 0:
            raise TemplateError(f"[rules] {name} must be positive, not {rules[name]}")

    f = fields
    return Template(
        rules=rules,
        site=f["row", "site"],
        site_width=f["row", "site_width"],
        tracks=f["row", "tracks"],
        height=f["row", "height"],
        m1_pitch=f["metal1", "pitch"],
        m1_offset=f["metal1", "offset"],
        rail_width=f["metal1", "rail_width"],
        rail_clearance=f["metal1", "rail_clearance"],
        m2_pitch=f["metal2", "pitch"],
        m2_offset=f["metal2", "offset"],
        gate_length=f["devices", "gate_length"],
        activ_margin=f["devices", "activ_margin"],
        nmos_band=f["devices", "nmos_band"],
        pmos_band=f["devices", "pmos_band"],
        nwell_edge=f["wells", "nwell_edge"],
        nwell_top=f["wells", "nwell_top"],
        nwell_side=f["wells", "nwell_side"],
        psd_edge=f["wells", "psd_edge"],
        psd_top=f["wells", "psd_top"],
        psd_side=f["wells", "psd_side"],
        tgo_extension=f["wells", "tgo_extension"],
        tap_cell=f["taps", "tap_cell"],
        tap_width=f["taps", "tap_width"],
        tie_width=f["taps", "tie_width"],
        column_pitch=f["taps", "column_pitch"],
        wn=f["unit", "wn"],
        wp=f["unit", "wp"],
    )


def violations(t):
    """Each template number against the rules it depends on, as (rule, message)."""
    r = t.rules
    found = []

    def need(rule, ok, message):
        if not ok:
            found.append((rule, message))

    def at_least(rule, value, bound, what):
        need(rule, value >= bound - EPS, f"{what} is {value:.3f} um, below {rule} = {bound} um")

    def at_most(rule, value, bound, what):
        need(rule, value <= bound + EPS, f"{what} is {value:.3f} um, above {rule} = {bound} um")

    n_low, n_high = t.nmos_band
    p_low, p_high = t.pmos_band
    rail_edge = t.rail_width / 2

    at_least("Gat.a3", t.gate_length, r["Gat.a3"], "gate length")
    at_least("Gat.a4", t.gate_length, r["Gat.a4"], "gate length")

    need("row", abs(t.height - t.tracks * t.m1_pitch) < EPS,
         f"row height {t.height} um is not {t.tracks} Metal1 tracks of {t.m1_pitch} um")
    need("row", abs(t.site_width - t.m2_pitch) < EPS,
         f"site width {t.site_width} um is not the Metal2 pitch {t.m2_pitch} um")
    need("row", 0 <= t.m2_offset < t.m2_pitch and 0 <= t.m1_offset < t.m1_pitch,
         "track offsets must lie within one pitch")
    need("row", abs(t.m1_offset) < EPS, "the rails must lie on Metal1 tracks (offset 0)")

    at_least("M1.a", t.rail_width, r["M1.a"], "rail width")
    at_least("M1.e", t.rail_clearance, r["M1.e"], "clearance of signal Metal1 from a rail")
    at_least("M1.e", n_low - rail_edge, r["M1.e"], "NMOS band to the VSS rail")
    at_least("M1.e", t.height - rail_edge - p_high, r["M1.e"], "PMOS band to the VDD rail")

    at_least("Act.b", 2 * t.activ_margin, r["Act.b"], "Activ space across abutted cells")
    at_least("NW.d1", t.nwell_edge - n_high, r["NW.d1"], "NWell edge to the NMOS band")
    at_least("NW.f1", t.nwell_edge - n_high, r["NW.f1"], "NWell edge to a substrate tie in the NMOS band")
    at_least("NW.c1", p_low - t.nwell_edge, r["NW.c1"], "NWell edge to the PMOS band")
    at_least("NW.c1", t.nwell_top - p_high, r["NW.c1"], "NWell top over the PMOS band")
    at_least("NW.c1", t.nwell_side + t.activ_margin, r["NW.c1"], "NWell past the nearest Activ at a cell side")
    at_least("NW.e1", t.nwell_side + (t.tap_width - t.tie_width) / 2, r["NW.e1"],
             "NWell past the NWell tie at the tap's side")
    at_least("NW.e1", p_low - t.nwell_edge, r["NW.e1"], "NWell edge to an NWell tie in the PMOS band")
    at_least("NW.a", t.nwell_top - t.nwell_edge, r["NW.a"], "NWell height")
    at_least("NW.b", 2 * t.nwell_edge, r["NW.b"], "NWell space across a shared VSS rail")

    at_least("pSD.j1", t.psd_edge - n_high, r["pSD.j1"], "pSD edge to the NMOS band")
    at_least("pSD.i1", p_low - t.psd_edge, r["pSD.i1"], "pSD edge to the PMOS band")
    at_least("pSD.i1", t.psd_top - p_high, r["pSD.i1"], "pSD top over the PMOS band")
    need("pSD.b", t.psd_top >= t.height - EPS or 2 * (t.height - t.psd_top) >= r["pSD.b"] - EPS,
         f"pSD top {t.psd_top} um leaves a gap under {r['pSD.b']} um to the row above")
    at_least("pSD.a", t.psd_top - t.psd_edge, r["pSD.a"], "pSD band height")
    at_least("pSD.c", t.psd_side + t.activ_margin, r["pSD.c"], "pSD band past the nearest P+Activ at a cell side")
    at_least("pSD.a", (t.tap_width - t.tie_width) / 2 - r["pSD.d1"], r["pSD.a"],
             "pSD beside the hole over the tap's NWell tie")

    at_least("TGO.e", 2 * t.tgo_extension, r["TGO.e"], "ThickGateOx overlap of abutted cells")
    at_least("TGO.a", t.tgo_extension + t.activ_margin, r["TGO.a"], "ThickGateOx past the nearest Activ")

    at_most("LU.a", t.tie_reach, r["LU.a"], "distance from a tie to the middle between tap columns")
    at_most("LU.b", t.tie_reach, r["LU.b"], "distance from a tie to the middle between tap columns")
    need("taps", t.tap_width <= t.column_pitch, "tap wider than the column pitch")
    at_least("Act.b", (t.tap_width - t.tie_width) / 2, t.activ_margin, "tie margin at the tap's sides")

    at_most("unit", t.wn, n_high - n_low, "unit NMOS width against the NMOS band")
    at_most("unit", t.wp, p_high - p_low, "unit PMOS width against the PMOS band")

    for name in ("site_width", "height", "rail_width", "activ_margin", "nwell_edge", "nwell_top",
                 "nwell_side", "psd_edge", "psd_top", "psd_side", "tgo_extension", "tap_width", "tie_width",
                 "wn", "wp", "gate_length", "m2_offset"):
        value = getattr(t, name)
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            found.append(("grid", f"{name} = {value} is off the {GRID} um manufacturing grid"))
    for name in ("tap_width",):
        value = getattr(t, name)
        if abs(value / t.site_width - round(value / t.site_width)) > 1e-6:
            found.append(("row", f"{name} = {value} is not a whole number of sites"))
    return found


def load(path=TABLE):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise TemplateError(f"cannot read the template table {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TemplateError(f"{path} is not a text file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path} is not valid TOML: {error}") from None
    template = parse(data)
    broken = violations(template)
    if broken:
        lines = "\n".join(f"  {rule}: {message}" for rule, message in broken)
        raise TemplateError(f"{path} breaks the rules it lists:\n{lines}")
    return template


def main():
    import sys
    try:
        template = load(sys.argv[1] if len(sys.argv) > 1 else TABLE)
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    print(f"template: {template.tracks} tracks, {template.height} um rows, "
          f"{template.site_width} um sites, unit {template.wn}/{template.wp} um")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
