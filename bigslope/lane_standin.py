"""The committed model/params.svh set of one corner, read back into the form that model_params.derive() gives. It
stands in while bench model trains on the committed sets rather than on a characterisation at the corner."""

import re
from pathlib import Path

from .model_params import CORNER_INDEX

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params.svh"

SCALAR = re.compile(r"function automatic (?:real|int) (\w+)\(input int corner\);(.*?)endfunction", re.S)
BY_CODE = re.compile(r"function automatic (?:real|int) (\w+)\(input int corner, input int code\);(.*?)endfunction",
                     re.S)
TABLE = re.compile(r"function automatic real (\w+_mv)\(input int corner, input int code, input int index\);"
                   r"(.*?)endfunction", re.S)
CONSTANT = re.compile(r"localparam (?:real|int) (\w+) = ([-+0-9.eE]+);")
ARM = re.compile(r"^\s*(\d+|default): \w+ = ([-+0-9.eE]+);", re.M)
BLOCK = re.compile(r"^\s*(\d+): case \(index\)(.*?)endcase", re.M | re.S)


class StandInError(ValueError):
    """The committed parameter file can't be read back."""


def _arms(text):
    return {key: float(value) for key, value in ARM.findall(text)}


def read_set(text, corner):
    """The set of one corner index of a params.svh, with the step tables at full length."""
    index = CORNER_INDEX[corner]
    constants = {name: float(value) for name, value in CONSTANT.findall(text)}
    for name in ("TABLE_GRID_PS", "TABLE_SAMPLES"):
        if name not in constants:
            raise StandInError(f"no {name} in the parameter file")
    samples = int(constants["TABLE_SAMPLES"])
    params = {}
    for name, body in SCALAR.findall(text):
        arms = _arms(body)
        params[name] = arms.get(str(index), arms.get("default"))

    per_code = {}
    for name, body in BY_CODE.findall(text):
        for key, value in _arms(body).items():
            if key != "default" and int(key) // 16 == index:
                per_code.setdefault(int(key) % 16, {})[name] = value

    tables = {}
    for name, body in TABLE.findall(text):
        kind = name[:-len("_mv")]
        for key, block in BLOCK.findall(body):
            if int(key) // 16 != index:
                continue
            arms = _arms(block)
            final = arms.pop("default")
            stored = [arms[str(sample)] for sample in range(len(arms))]
            tables.setdefault(int(key) % 16, {})[kind] = stored + [final] * (samples - len(stored))
    codes = sorted(code for code in tables if len(tables[code]) == 4)
    if not codes:
        raise StandInError(f"no complete step tables at {corner}")
    for code in codes:
        per_code.setdefault(code, {})
    missing = [name for name in ("clk_delay0_ps", "clk_step_ps", "clk_spread_ps", "vref_mv", "det_stages")
               if params.get(name) is None]
    if missing:
        raise StandInError(f"no {', '.join(missing)} at {corner}")
    params["steps"] = {"grid_ps": constants["TABLE_GRID_PS"], "samples": samples, "codes": codes,
                       "tables": {code: tables[code] for code in codes},
                       "per_code": {code: per_code[code] for code in codes}}
    params["stages"] = int(params["det_stages"])
    return params


def full_set(params, corner):
    """A committed set in full, for a set that bench model marks as read from the committed file; a fresh set is
    returned as it is."""
    if not isinstance(params, dict) or not params.get("stand_in"):
        return params
    if Path(params["stand_in"]) != PARAMS.relative_to(ROOT):
        raise StandInError(f"the set stands in from {params['stand_in']}, not {PARAMS.relative_to(ROOT)}")
    return dict(read_set(PARAMS.read_text(), getattr(corner, "name", corner)), stand_in=params["stand_in"])
