import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pvt_map.sv", ROOT / "rtl" / "tb" / "pvt_map_tb.sv"]
STAGES = 16
MAX_READS = 256
RESET_LINE = re.compile(r"^reset seg=(\d+) valid=([01])$", re.M)
READ_LINE = re.compile(r"^read (\d+) seg=(\d+) valid=([01])$", re.M)


class PvtMapError(RuntimeError):
    """The RTL can't be compiled or run, or its output can't be read."""


def therm_word(therm_bits):
    """A 16-bit thermometer as an integer, from an integer or from 16 bits with therm0 first."""
    if isinstance(therm_bits, bool):
        raise PvtMapError(f"thermometer must be an integer or {STAGES} bits, got {therm_bits!r}")
    if isinstance(therm_bits, int):
        if not 0 <= therm_bits < 1 << STAGES:
            raise PvtMapError(f"thermometer {therm_bits} does not fit in {STAGES} bits")
        return therm_bits
    try:
        bits = list(therm_bits)
    except TypeError:
        raise PvtMapError(f"thermometer must be an integer or {STAGES} bits, got {therm_bits!r}") from None
    if len(bits) != STAGES or any(bit not in (0, 1) or isinstance(bit, float) for bit in bits):
        raise PvtMapError(f"thermometer must be {STAGES} bits of 0 or 1, got {bits!r}")
    return sum(int(bit) << index for index, bit in enumerate(bits))


def run_reads(reads, folder):
    """Reset code and the code after each read, as the RTL gives them on tx_clk."""
    words = [therm_word(read) for read in reads]
    if not 1 <= len(words) <= MAX_READS:
        raise PvtMapError(f"between 1 and {MAX_READS} reads are needed, got {len(words)}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise PvtMapError(f"{tool} not found on PATH; Icarus Verilog is needed to run pvt_map")
    for source in SOURCES:
        if not source.is_file():
            raise PvtMapError(f"missing source {source}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reads.hex").write_text("".join(f"{word:04x}\n" for word in words))

    compiled = subprocess.run(["iverilog", "-g2012", "-o", "pvt_map.vvp", *map(str, SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise PvtMapError(f"iverilog failed on pvt_map: {(compiled.stderr or compiled.stdout).strip()}")
    ran = subprocess.run(["vvp", "-n", "pvt_map.vvp", f"+reads={len(words)}", "+file=reads.hex"],
                         cwd=folder, capture_output=True, text=True, timeout=60)
    output = ran.stdout + ran.stderr
    (folder / "pvt_map.log").write_text(output)
    if ran.returncode != 0:
        raise PvtMapError(f"vvp failed on pvt_map with exit code {ran.returncode}: {output.strip()[-300:]}")

    reset = RESET_LINE.search(output)
    codes = {int(match[1]): (int(match[2]), match[3] == "1") for match in READ_LINE.finditer(output)}
    if reset is None or sorted(codes) != list(range(len(words))):
        raise PvtMapError(f"pvt_map output can't be read ({len(codes)} of {len(words)} reads found, "
                          f"see {folder / 'pvt_map.log'})")
    if any(not valid for _, valid in codes.values()):
        raise PvtMapError("pvt_map left seg_valid low after a read")
    return int(reset[1]), [codes[index][0] for index in range(len(words))]


def code_from_therm(therm_bits, folder):
    """The segment code that pvt_map applies for one thermometer read after reset."""
    return run_reads([therm_bits], folder)[1][0]
