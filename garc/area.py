# ============================================================================
# area.py : slice placement area against the locked ceilings
# ============================================================================

import pathlib
import re
import tomllib


class AreaError(Exception):
    pass


def ceilings(limits_path):
    """Area ceilings (um2) by cell, from the [[spec]] rows of a limits file."""
    try:
        data = tomllib.loads(pathlib.Path(limits_path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"cannot read limits {limits_path}: {error}") from error
    result = {}
    for row in data.get("spec", []):
        match = re.fullmatch(r"(\w+)\.area_um2", str(row.get("figure", "")))
        if match:
            if "max" not in row:
                raise AreaError(f"{limits_path}: area row {row.get('name')} has no max")
            result[match.group(1)] = float(row["max"])
    return result


def placement_area(lef_path, cell):
    """SIZE of a MACRO in a LEF file, as width, height and area in um."""
    try:
        text = pathlib.Path(lef_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"cannot read LEF {lef_path}: {error}") from error
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    if not macro:
        raise AreaError(f"{lef_path} has no MACRO {cell}")
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$", macro.group(1), re.M)
    if len(size) != 1:
        raise AreaError(f"{lef_path}: MACRO {cell} needs one SIZE line, found {len(size)}")
    try:
        width, height = float(size[0][0]), float(size[0][1])
    except ValueError:
        raise AreaError(f"{lef_path}: MACRO {cell} has an unreadable SIZE {size[0]}") from None
    return width, height, width * height


def judge(cell, lef_path, limits_path):
    """Placement area of a cell and its ceiling; raises when over or unknown."""
    limit = ceilings(limits_path)
    if cell not in limit:
        raise AreaError(f"{limits_path} has no area ceiling for {cell}")
    _, _, area = placement_area(lef_path, cell)
    if area > limit[cell] + 1e-9:
        raise AreaError(f"{cell}: placement area {area:.4f} um2 is over the ceiling {limit[cell]} um2")
    return area, limit[cell]
