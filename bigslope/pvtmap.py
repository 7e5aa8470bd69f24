import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pvt_map.sv", ROOT / "rtl" / "tb" / "pvt_map_tb.sv"]
STAGES = 16
MAX_READS = 16384
RESET_LINE = re.compile(r"reset code=(\d+)/(\d+)")
READ_LINE = re.compile(r"read (\d+) count=(\d+) rail=([01]) code=(\d+)/(\d+) then=(\d+)/(\d+)")
DONE_LINE = re.compile(r"done (\d+) reads")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")

# code and then are (up, down) pairs
Read = namedtuple("Read", "count rail code then")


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


def rail_bit(rail_high):
    """The rail comparator's decision as 0 or 1, from a bool or from 0 or 1."""
    if isinstance(rail_high, bool) or (isinstance(rail_high, int) and rail_high in (0, 1)):
        return int(rail_high)
    raise PvtMapError(f"rail_high must be True, False, 0 or 1, got {rail_high!r}")


def parse(output, reads):
    """Reset codes and one Read per read from the testbench's output; any other line is an error."""
    reset, trace, done = None, {}, None
    for line in output.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        if (match := RESET_LINE.fullmatch(line)) and reset is None:
            reset = (int(match[1]), int(match[2]))
        elif (match := READ_LINE.fullmatch(line)) and int(match[1]) not in trace:
            trace[int(match[1])] = Read(int(match[2]), int(match[3]), (int(match[4]), int(match[5])),
                                        (int(match[6]), int(match[7])))
        elif (match := DONE_LINE.fullmatch(line)) and done is None:
            done = int(match[1])
        else:
            raise PvtMapError(f"pvt_map output has a line that can't be read: {line!r}")
    if reset is None or done != reads or sorted(trace) != list(range(reads)):
        raise PvtMapError(f"pvt_map output can't be read ({len(set(trace) & set(range(reads)))} of {reads} reads found, "
                          f"reset line {'found' if reset is not None else 'missing'}, "
                          f"end line {'missing' if done is None else f'for {done} reads'})")
    return reset, [trace[index] for index in range(reads)]


def run_trace(reads, folder, direct=()):
    """Reset codes and, for each read, the count and rail bit taken, the codes after its edge and the codes one
    edge later, each as (up, down).

    Each read is a pair (thermometer, rail_high), one word clock apart as in bsl_tx. Indexes in direct are
    taken with the drivers off.
    """
    words = []
    for read in reads:
        try:
            therm_bits, rail_high = read
        except (TypeError, ValueError):
            raise PvtMapError(f"a read is a pair (thermometer, rail_high), got {read!r}") from None
        words.append(therm_word(therm_bits) | rail_bit(rail_high) << STAGES)
    if not 1 <= len(words) <= MAX_READS:
        raise PvtMapError(f"between 1 and {MAX_READS} reads are needed, got {len(words)}")
    direct = set(direct)
    if not direct <= set(range(len(words))):
        raise PvtMapError(f"direct reads {sorted(direct)} are not all among the {len(words)} reads")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise PvtMapError(f"{tool} not found on PATH; Icarus Verilog is needed to run pvt_map")
    for source in SOURCES:
        if not source.is_file():
            raise PvtMapError(f"missing source {source}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reads.hex").write_text("".join(f"{word | (index in direct) << (STAGES + 1):05x}\n"
                                              for index, word in enumerate(words)))

    compiled = subprocess.run(["iverilog", "-g2012", "-o", "pvt_map.vvp", *map(str, SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise PvtMapError(f"iverilog failed on pvt_map: {(compiled.stderr or compiled.stdout).strip()}")
    ran = subprocess.run(["vvp", "-n", "pvt_map.vvp", f"+reads={len(words)}", "+file=reads.hex"],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    output = ran.stdout + ran.stderr
    (folder / "pvt_map.log").write_text(output)
    if ran.returncode != 0:
        raise PvtMapError(f"vvp failed on pvt_map with exit code {ran.returncode}: {output.strip()[-300:]}")
    return parse(output, len(words))


def run_reads(reads, folder):
    """Reset codes and the settled (up, down) after each read, as the RTL gives them on tx_clk."""
    reset, trace = run_trace(reads, folder)
    return reset, [read.then for read in trace]


def codes_from_read(therm_bits, rail_high, folder):
    """The (up, down) codes that pvt_map applies for one read of the detector and rail comparator after reset."""
    return run_reads([(therm_bits, rail_high)], folder)[1][0]
