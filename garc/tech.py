# ============================================================================
# tech.py : kit layers, rule values and row frame
# ============================================================================

import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TECH_FILE = ROOT / "tech" / "sg13g2.toml"

DBU = 0.001


class TechError(Exception):
    pass


def _load(path=TECH_FILE):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TechError(f"cannot read technology file {path}: {error}") from error


_DATA = _load()

KIT = _DATA["kit"]
GRID = _DATA["grid"]
LAYERS = {name: tuple(pair) for name, pair in _DATA["layers"].items()}
RULES = dict(_DATA["rules"])
DEVICES = dict(_DATA["devices"])
FRAME = dict(_DATA["frame"])


def nm(value):
    """Round a length in um to integer database units (nm)."""
    return int(round(value / DBU))


def rule(name):
    """A rule value in nm, by the kit's rule name."""
    try:
        return nm(RULES[name])
    except KeyError:
        raise TechError(f"rule {name} is not in {TECH_FILE.name}") from None


def on_grid(value):
    """True when a length in um lies on the kit's manufacturing grid."""
    return nm(value) % nm(GRID) == 0 and abs(nm(value) * DBU - value) < 1e-9


def layer(layout, name):
    """Layer index of a kit layer in a klayout.db layout."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


# ----------------------------------------------------------------------------
# Row frame in nm
# ----------------------------------------------------------------------------

SITE_W       = nm(FRAME["site_width"])
HEIGHT       = nm(FRAME["height"])
RAIL_W       = nm(FRAME["rail_width"])
NWELL_BOTTOM = nm(FRAME["nwell_bottom"])
NWELL_TOP    = nm(FRAME["nwell_top"])
NWELL_SIDE   = nm(FRAME["nwell_side"])
M2_OFFSET    = nm(FRAME["m2_offset"])
M2_PITCH     = nm(FRAME["m2_pitch"])
M1_PITCH     = nm(FRAME["m1_pitch"])
M1_TRACKS    = range(FRAME["m1_tracks"][0], FRAME["m1_tracks"][1] + 1)


def m2_track(k):
    return M2_OFFSET + k * M2_PITCH


def m1_track(k):
    return k * M1_PITCH
