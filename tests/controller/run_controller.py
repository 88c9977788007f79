"""Controller bench: the self-checking bench on the RTL, and the reset test on the RTL and on
the netlist that Yosys maps to the kit's cells. Prints failures and unknown_outputs, or exits
non-zero when a tool is missing or a simulation does not reach its end."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/mode_controller.sv")
BENCH = Path("tests/controller/controller_tb.sv")
RESET_BENCH = Path("tests/controller/reset_tb.sv")
TOOLS = ("iverilog", "vvp", "yosys")
# logic runs on VDDL, 1.08 to 1.32 V
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
TIME_LIMIT_S = 300


class BenchError(Exception):
    pass


def read_figure(log, name, end_marker):
    """The one value printed as 'name = N' in a log that reached end_marker."""
    if end_marker not in log:
        raise BenchError(f"'{end_marker}' missing, the simulation did not reach its end")
    values = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} in the log, expected one")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIME_LIMIT_S} s")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    cells = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    liberty = cells / "lib" / LIBERTY
    models = [cells / "verilog/sg13g2_stdcell.v", cells / "verilog/sg13g2_udp.v"]
    for path in [liberty] + models:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return liberty, models


def simulate(out, name, sources, options=()):
    image = out / f"{name}.vvp"
    run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)],
        out / f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], out / f"{name}.log")


def synthesise(out, liberty):
    netlist = out / "mode_controller_gates.v"
    script = out / "synth.ys"
    script.write_text("\n".join([
        f"read_slang {RTL}",
        "synth -top mode_controller -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        f"write_verilog -noattr {netlist}",
        "",
    ]))
    run(["yosys", "-q", "-s", str(script)], out / "synth.log")
    # any cell that the liberty did not map would stay a Yosys primitive
    unmapped = re.findall(r"^\s*\\?\$\w+", netlist.read_text(), re.MULTILINE)
    if unmapped:
        raise BenchError(f"unmapped cells in {netlist}: {sorted(set(unmapped))}")
    return netlist


def main():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    liberty, models = kit_paths()
    out = Path(os.environ.get("SIGNOFF_DIR", "build/controller"))
    out.mkdir(parents=True, exist_ok=True)

    log = simulate(out, "controller_tb", [BENCH, RTL], ["-Wall"])
    failures = read_figure(log, "failures", "controller bench ended")

    log = simulate(out, "reset_rtl", [RESET_BENCH, RTL], ["-Wall"])
    unknown_rtl = read_figure(log, "unknown_outputs", "reset test ended")
    # a reset run that misses a mode of its sequence is a failed check
    failures += read_figure(log, "incomplete_sequences", "reset test ended")

    netlist = synthesise(out, liberty)
    # The kit's specify blocks hold zero delays only, and Icarus cannot parse all of them.
    log = simulate(out, "reset_gates", [RESET_BENCH, netlist, *models], ["-gno-specify"])
    unknown_gates = read_figure(log, "unknown_outputs", "reset test ended")
    failures += read_figure(log, "incomplete_sequences", "reset test ended")

    print(f"unknown outputs: {unknown_rtl} in the RTL, {unknown_gates} in the gate-level netlist")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"controller bench: {error}", file=sys.stderr)
        sys.exit(1)
