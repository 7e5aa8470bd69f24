import re
import shutil
import subprocess


class BenchError(RuntimeError):
    """The testbench can't be built or run, or its log does not show a clean pass."""


def run_testbench(folder, sources, name, timeout):
    """Compile the sources with Icarus in folder, run the testbench and return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH; Icarus Verilog is needed for {name}")
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()[-500:]}")
    ran = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with code {ran.returncode}: {log.strip()[-500:]}")
    return log


def judge_clean(log, pass_line):
    """Raise unless the log holds no error line and exactly the pass line; return its stripped lines."""
    lines = [line.strip() for line in log.splitlines()]
    bad = [line for line in lines if line.startswith("FAIL") or re.search(r"\berror\b", line, re.I)]
    if bad:
        raise BenchError("testbench reported: " + " | ".join(bad[:5]))
    if lines.count(pass_line) != 1:
        raise BenchError(f"no single '{pass_line}' line in the log")
    return lines
