import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bigslope.limits.toml"

# The diode sections follow the MOS process, and the kit has them only for these three.
PROCESSES = ("tt", "ss", "ff")
EXTRACTED = ("typ", "wcs", "bcs")
PROCESS_SECTION = re.compile(r"^(mos|dio)_([a-z]+)(_\w+)?$")
EXTRACTED_SECTION = re.compile(r"^(res|cap|hbt)_([a-z]+)(_\w+)?$")
PASSED_THROUGH = (".include", ".option", ".options")


class CornerError(RuntimeError):
    """A corner that is not in the table, or a header that can't be rewritten for it."""


# CORNER TABLE

def corner_row(name, limits=LIMITS):
    """The corner's row of the locked limits file, with every field that a header needs checked."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"can't read the corner table in {limits}: {error}") from None
    rows = [row for row in table.get("corner", []) if row.get("name") == name]
    if len(rows) != 1:
        raise CornerError(f"{len(rows)} corners named {name!r} in {limits}, one expected")
    row = dict(rows[0])
    if row.get("process") not in PROCESSES:
        raise CornerError(f"corner {name}: process {row.get('process')!r} has no kit sections here "
                          f"(known: {', '.join(PROCESSES)})")
    for key in ("res", "cap", "hbt"):
        row.setdefault(key, "typ")
        if row[key] not in EXTRACTED:
            raise CornerError(f"corner {name}: {key} {row[key]!r} is not one of {', '.join(EXTRACTED)}")
    params = row.get("params", {})
    if not isinstance(params.get("vddq"), (int, float)):
        raise CornerError(f"corner {name}: no vddq among its params")
    for key in ("vdd", "temp"):
        if not isinstance(row.get(key), (int, float)):
            raise CornerError(f"corner {name}: no {key}")
    return row


# HEADER REWRITE

def rewrite_header(text, row):
    """A signoff header for another corner: the title, every .lib section, .temp and the .param lines of the
    row's supply and params. Any line of another kind, a missing .temp or MOS section, or a .param that the row
    does not set fails."""
    params = {"vdd": row["vdd"], **row.get("params", {})}
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CornerError("header has no title line")
    written = [f"* {row['name']}"]
    counts = {"temp": 0, "mos": 0}
    seen = set()
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            written.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".lib":
            written.append(lib_line(words, row, number))
            counts["mos"] += words[2].lower().startswith("mos_")
        elif keyword == ".temp":
            if len(words) != 2:
                raise CornerError(f"header line {number}: {line!r} is not a .temp line")
            counts["temp"] += 1
            written.append(f".temp {row['temp']:g}")
        elif keyword == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.I)
            if match is None:
                raise CornerError(f"header line {number}: {line!r} is not one .param name=value")
            name = match[1].lower()
            if name not in params:
                raise CornerError(f"header line {number}: corner {row['name']} has no value for {name}")
            seen.add(name)
            written.append(f".param {name}={params[name]:g}")
        elif keyword in PASSED_THROUGH:
            written.append(line)
        else:
            raise CornerError(f"header line {number}: {line!r} is not a header line")
    if counts["temp"] != 1:
        raise CornerError(f"header has {counts['temp']} .temp lines, one expected")
    if counts["mos"] == 0:
        raise CornerError("header has no MOS section")
    missing = sorted(set(params) - seen)
    if missing:
        raise CornerError(f"header sets no {', '.join(missing)}")
    return "\n".join(written) + "\n"


def lib_line(words, row, number):
    if len(words) != 3:
        raise CornerError(f"header line {number}: {' '.join(words)!r} is not .lib FILE SECTION")
    section = words[2]
    process = PROCESS_SECTION.match(section)
    extracted = EXTRACTED_SECTION.match(section)
    if process and process[2] in PROCESSES:
        new = f"{process[1]}_{row['process']}{process[3] or ''}"
    elif extracted and extracted[2] in EXTRACTED:
        new = f"{extracted[1]}_{row[extracted[1]]}{extracted[3] or ''}"
    else:
        raise CornerError(f"header line {number}: unknown section {section!r}")
    return f"{words[0]} {words[1]} {new}"


# CORNER OBJECT

class TableCorner:
    """Another corner of the table, simulated beside the bench's own one in the same run. Its header is the
    bench's rewritten, and it shares the bench's netlist, because the listed cells are the same at every
    corner."""

    def __init__(self, base, name, folder, limits=LIMITS):
        row = corner_row(name, limits)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.header = folder / "header.spice"
        self.header.write_text(rewrite_header(Path(base.header).read_text(), row))
        self.netlist = base.netlist
        self.folder = folder
        self.name = name
        self.process = row["process"]
        self.vdd = float(row["vdd"])
        self.vddq = float(row["params"]["vddq"])
        self.temp = float(row["temp"])
        self.seed = base.seed
