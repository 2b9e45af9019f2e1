#!/usr/bin/env python3
"""Build and run the logic testbench and the reset test in Icarus, then print their figures."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

CORE_SOURCES = ["loop_filter.sv", "dco_code.sv", "lock_detect.sv", "sequencer.sv", "tdc_constants.sv", "regs.sv",
                "freq_count.sv", "band_search.sv", "gain_cal.sv", "drift_track.sv", "pll_core.sv"]


def failed_check(line):
    """The name of the check a bench line reports failed, or None for any other line."""
    return line[len("FAIL"):].strip() if line.startswith("FAIL") else None


def compile_and_run(name, sources, include_dir, work, stop_unless=None):
    """Build and run one bench. With stop_unless (a set of check names), the run is stopped at the first
    FAIL line whose check is not in it, and the return code is then None."""
    binary = work / f"{name}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(include_dir), "-o", str(binary), *map(str, sources)],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed\n{build.stderr}")
    if stop_unless is None:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        (work / f"{name}.log").write_text(run.stdout + run.stderr)
        return run.returncode, run.stdout
    lines, stopped = [], False
    with subprocess.Popen(["vvp", "-n", str(binary)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            lines.append(line)
            failed = failed_check(line)
            if failed is not None and failed not in stop_unless:
                process.kill()
                stopped = True
                break
        process.stdout.close()
        code = process.wait()
    text = "".join(lines)
    (work / f"{name}.log").write_text(text)
    return (None if stopped else code), text


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{name} missing from the simulation output")
    return int(found[0])


def run(rtl_dir, decode, work, stop_unless=None):
    """Failures of the bench, unknown reset outputs and the log. With stop_unless (a set of check names),
    the bench stops at the first failed check not in it and its failures are those it printed."""
    rtl_dir = Path(rtl_dir)
    if not Path(decode).is_file():
        raise RuntimeError(f"TDC decoder not found: {decode}")
    core = [rtl_dir / source for source in CORE_SOURCES]
    missing = [str(path) for path in core if not path.is_file()]
    if missing:
        raise RuntimeError(f"logic sources not found: {', '.join(missing)}")

    bench_rc, bench_out = compile_and_run(
        "tb_pll_core", core + [HERE / "loop_model.sv", HERE / "tb_pll_core.sv"], rtl_dir, work, stop_unless)
    reset_rc, reset_out = compile_and_run(
        "tb_reset", core + [rtl_dir / "farlock_logic.sv", Path(decode), HERE / "tb_reset.sv"], rtl_dir, work)

    if bench_rc is None:
        failures = sum(line.startswith("FAIL") for line in bench_out.splitlines())
        bench_rc = 1
    else:
        failures = figure(bench_out, "failures")
    reset_x = figure(reset_out, "reset_x")
    if bench_rc != 0 and failures == 0:
        failures = 1
    if reset_rc != 0 and reset_x == 0:
        raise RuntimeError("reset test failed on a wrong reset value")
    return failures, reset_x, bench_out + reset_out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--decode", default=None, help="tdc_decode source (default: the one in --rtl)")
    args = parser.parse_args()
    decode = args.decode or str(Path(args.rtl) / "tdc_decode.sv")

    work_dir = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(work_dir) if work_dir else Path(scratch)
        try:
            failures, reset_x, log = run(args.rtl, decode, work)
        except RuntimeError as error:
            print(error, file=sys.stderr)
            return 2
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
        elif re.match(r"^\d+ passed, \d+ failed$", line):
            print(line)
    # The counts are the figures, judged by their rows, so a run that produced them exits 0
    print(f"failures = {failures}")
    print(f"reset_x = {reset_x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
