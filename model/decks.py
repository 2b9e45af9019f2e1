"""Deck pieces shared by the behavioural and transistor loop runs."""

import os
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DCO_VA = ROOT / "model" / "dco.va"

CORE_SOURCES = ["pll_core.sv", "regs.sv", "sequencer.sv", "freq_count.sv", "band_search.sv", "gain_cal.sv",
                "drift_track.sv", "loop_filter.sv", "lock_detect.sv", "dco_code.sv", "tdc_constants.sv"]

# Register encodings of the design gains, {shift, mantissa}
ALPHA0 = 0x02
ALPHA = 0x3A
RHO = 0xAD


# ngspice processes allowed at once across every thread of a bench; None sets no cap
_ngspice_slots = None


def limit_ngspice(count):
    global _ngspice_slots
    _ngspice_slots = threading.BoundedSemaphore(count)


def run(command, cwd, log):
    """Run a tool, keep its output in log, and fail on a non-zero exit. Returns the tool's CPU seconds,
    taken from its own rusage so that runs in parallel threads are counted apart."""
    slots = _ngspice_slots if command[0] == "ngspice" else None
    if slots:
        slots.acquire()
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        if slots:
            slots.release()
    if process.returncode != 0:
        raise RuntimeError(f"{command[0]} failed (exit {process.returncode}), see {log}")
    return usage.ru_utime + usage.ru_stime


def compile_dco(build):
    build.mkdir(parents=True, exist_ok=True)
    osdi = build / "dco.osdi"
    run(["openvaf", str(DCO_VA), "-o", str(osdi)], build, build / "openvaf.log")
    return osdi


def compile_logic(build, name, top, sources, parameters, defines=()):
    """Icarus build of a harness, its parameters set at compile time."""
    build.mkdir(parents=True, exist_ok=True)
    vvp = build / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", top, "-I", str(RTL)]
    command += [f"-D{define}" for define in defines]
    for key, value in parameters.items():
        command.append(f"-P{top}.{key}={value}")
    command += [str(source) for source in sources]
    run(command, build, build / f"{name}.iverilog.log")
    return vvp


def dco_model(name, params, table):
    """A .model card for dco_div with its band table. Each entry holds the capacitances at -40 and 125 C,
    or at -40, 27 and 125 C; with two, 27 C takes their mean."""
    cards = [f".model {name} dco_div"]
    for key, value in params.items():
        cards.append(f"+ {key}={value:.9g}")
    for band, entry in enumerate(table):
        if len(entry) == 2:
            entry = (entry[0], 0.5 * (entry[0] + entry[1]), entry[1])
        cold, mid, hot = entry
        cards.append(f"+ cb{band:02d}_cold={cold:.9g} cb{band:02d}_mid={mid:.9g} cb{band:02d}_hot={hot:.9g}")
    return "\n".join(cards)


def dco_instance(name, model, coarse, fine, temp, start, div, freq, vdd, vss, interval=None, code=None,
                 shift="0"):
    """coarse, fine and code are node lists, LSB first; interval and code get nodes of their own when
    not given. shift moves REF earlier by its voltage in ns."""
    interval = interval or f"{name}_interval"
    code = code or [f"{name}_q{k}" for k in range(8)]
    nodes = list(coarse) + list(fine) + [temp, start, shift, div, freq, interval] + list(code) + [vdd, vss]
    return f"N{name} {' '.join(nodes)} {model}"


def bridges(vdd, in_delay=1e-12, edge=50e-12):
    """Bridge models. XSPICE defaults to 1 ns delays, so every delay is set here."""
    threshold = vdd / 2
    return "\n".join([
        f".model to_logic adc_bridge in_low={threshold} in_high={threshold} "
        f"rise_delay={in_delay} fall_delay={in_delay}",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={threshold} "
        f"input_load=1e-15 t_rise={edge} t_fall={edge}",
    ])


def cosim_model(name, vvp, delay=10e-12):
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay}'


def subckt_ports(path, name):
    """Port names of one subcircuit, upper case, read from its file."""
    text = Path(path).read_text().splitlines()
    for k, line in enumerate(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for more in text[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.upper() for port in ports if "=" not in port]
    raise RuntimeError(f"no subcircuit {name} in {path}")


def instance(label, path, name, nets):
    """An X line that connects every port by name; a port left out is an error."""
    ports = subckt_ports(path, name)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise RuntimeError(f"{name}: no net for ports {missing}")
    return f"X{label} {' '.join(nets[port] for port in ports)} {name}"


def spiceinit(work, extra_osdi=(), xtrtol=None):
    """Start-up file for one run folder: one thread and the kit's compact models. A deck with XSPICE
    devices runs at trtol 1 unless xtrtol is set."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    if xtrtol is not None:
        lines.append(f"set xtrtol={xtrtol}")
    for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        lines.append(f"osdi '{kit / model}'")
    for path in extra_osdi:
        lines.append(f"osdi '{path}'")
    (Path(work) / ".spiceinit").write_text("\n".join(lines) + "\n")
