#!/usr/bin/env python3
"""Synthesis timing estimate of the loop logic: Yosys and ABC at the slow corner, then OpenSTA."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
FLOW = ROOT / "flow"

PERIOD_NS = 8.0
DERATE = 0.05
LIBRARY_DIR = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Mapping settings of the stock flow for this kit
ABC_DRIVER = "sg13g2_buf_4"
ABC_LOAD_PF = 0.006
# ABC sees the flip-flop outputs as strong inputs and knows no clock-to-Q, setup or derate, so it is given
# a target below the period. At 8000 ps it trades the prefix adders back for area.
ABC_TARGET_PS = 6000
DONT_USE = ["sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2"]

# The whole logic, then each datapath with its own launch and capture registers
DESIGNS = {
    "farlock_logic": None,
    "decode_path": ["tdc_decode.sv", "tdc_constants.sv", FLOW / "decode_path.sv"],
    "filter_path": ["loop_filter.sv", FLOW / "filter_path.sv"],
}


class EstimateError(RuntimeError):
    pass


def sources(design):
    listed = DESIGNS[design]
    if listed is None:
        files = sorted(RTL.glob("*.sv"))
    else:
        files = [RTL / item if isinstance(item, str) else item for item in listed]
    for path in files:
        if not path.is_file():
            raise EstimateError(f"{design}: source missing: {path}")
    return files


def liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY_DIR / CORNERS[corner]
    if not path.is_file():
        raise EstimateError(f"Liberty file missing: {path}")
    return path


def synthesise(design, work):
    slow = liberty("slow")
    netlist = work / f"{design}.v"
    constraints = work / "abc.constr"
    constraints.write_text(f"set_driving_cell {ABC_DRIVER}\nset_load {ABC_LOAD_PF}\n")
    # Yosys's default ABC script restructures with dc2 and fraiging, which turns the Kogge-Stone adders
    # back into carry chains, so mapping runs on the structure as synthesised.
    abc_script = ("+strash;&get,-n;&dch;&nf,-D,{0};&put;buffer;upsize,-D,{0};dnsize,-D,{0};stime,-p"
                  .format(ABC_TARGET_PS))
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    files = " ".join(str(path) for path in sources(design))
    script = "\n".join([
        f"read_slang -I {RTL} {files} --top {design}",
        f"synth -flatten -noabc -top {design} -extra-map +/choices/kogge-stone.v",
        f"dfflibmap -liberty {slow}",
        f"abc -script {abc_script} -liberty {slow} -constr {constraints} " + dont_use,
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "splitnets -ports",
        "opt_clean -purge",
        f"tee -o {work / (design + '_area.txt')} stat -liberty {slow}",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    (work / f"{design}.ys").write_text(script + "\n")
    result = subprocess.run(["yosys", "-q", "-l", str(work / f"{design}_yosys.log"), "-s",
                             str(work / f"{design}.ys")], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise EstimateError(f"{design}: Yosys failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    area = re.search(r"Chip area for (?:top )?module .*?:\s*([\d.]+)",
                     (work / f"{design}_area.txt").read_text())
    if not area:
        raise EstimateError(f"{design}: no cell area in the Yosys statistics")
    return netlist, float(area.group(1))


def analyse(design, netlist, corner, work):
    # Both edges of the period are the REF falling edge once the flops are mapped with inverted clocks.
    # Only register-to-register paths of REF are reported: the ports have no delays set, and the reset net,
    # one flip-flop driving every asynchronous reset without a buffer tree yet, is left to the flow.
    script = "\n".join([
        f"read_liberty {liberty(corner)}",
        f"read_verilog {netlist}",
        f"link_design {design}",
        f"create_clock -name ref -period {PERIOD_NS} -waveform {{{PERIOD_NS / 2} {PERIOD_NS}}} "
        f"[get_ports ref_clk]",
        f"set_timing_derate -early {1 - DERATE:.2f}",
        f"set_timing_derate -late {1 + DERATE:.2f}",
        "puts \"== setup\"",
        "report_checks -path_delay max -path_group ref -digits 3",
        "puts \"== hold\"",
        "report_checks -path_delay min -path_group ref -digits 3",
    ])
    path = work / f"{design}_{corner}.tcl"
    path.write_text(script + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(path)], capture_output=True, text=True)
    report = result.stdout + result.stderr
    (work / f"{design}_{corner}_sta.log").write_text(report)
    if result.returncode != 0:
        raise EstimateError(f"{design} {corner}: sta failed\n{report[-2000:]}")
    checks = {}
    for check in ("setup", "hold"):
        section = report.split(f"== {check}", 1)
        if len(section) != 2:
            raise EstimateError(f"{design} {corner}: no {check} report\n{report[-2000:]}")
        text = section[1].split("== ", 1)[0]
        start = re.search(r"^Startpoint: (\S+)", text, re.MULTILINE)
        end = re.search(r"^Endpoint: (\S+)", text, re.MULTILINE)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", text, re.MULTILINE)
        if not (start and end and slack):
            raise EstimateError(f"{design} {corner}: {check} slack line not found\n{text[-2000:]}")
        checks[check] = (float(slack.group(1)), start.group(1), end.group(1))
    return checks


def register_names(netlist):
    """Flip-flop instance to the net on its Q pin, which carries the register's name."""
    names = {}
    for match in re.finditer(r"^\s*sg13g2_\w+ (\S+) \((.*?)\);", netlist.read_text(), re.MULTILINE | re.DOTALL):
        pin = re.search(r"\.Q\(\\?(\S+?) ?\)", match.group(2))
        if pin:
            names[match.group(1)] = pin.group(1)
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("designs", nargs="*", help=f"any of {', '.join(DESIGNS)}; default: all")
    parser.add_argument("--work", default=str(ROOT / "build" / "timing"))
    args = parser.parse_args()
    unknown = set(args.designs) - set(DESIGNS)
    if unknown:
        parser.error(f"unknown design: {', '.join(sorted(unknown))}")

    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            print(f"timing estimate: {tool} not found", file=sys.stderr)
            return 2
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    failed = False
    print(f"Synthesis estimate, no placement or wires: {PERIOD_NS} ns on REF falling, ideal clocks, "
          f"{DERATE:.0%} derate")
    print(f"{'design':<14} {'check':<11} {'slack ns':>9}  worst path")
    for design in args.designs or list(DESIGNS):
        try:
            netlist, area = synthesise(design, work)
            slow = analyse(design, netlist, "slow", work)
            fast = analyse(design, netlist, "fast", work)
            rows = [("setup slow", slow["setup"]), ("hold slow", slow["hold"]), ("hold fast", fast["hold"])]
        except EstimateError as problem:
            print(f"{design:<14} FAILED: {problem}")
            failed = True
            continue
        names = register_names(netlist)
        for check, (slack, start, end) in rows:
            print(f"{design:<14} {check:<11} {slack:>9.3f}  {names.get(start, start)} -> {names.get(end, end)}")
            failed |= slack < 0
        print(f"{design:<14} {'cell area':<11} {area:>9.0f}  um2")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
