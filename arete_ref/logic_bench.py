import math
import os
import re
import struct
import subprocess
import sys
from pathlib import Path

from . import trim

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_ctrl.sv"
BENCH = ROOT / "tests" / "rtl" / "trim_ctrl_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "trim_ctrl_reset_tb.sv"
CASES = ROOT / "tests" / "cases" / "trim"

# Icarus 13 by absolute path, because CI puts an older Icarus first on PATH and the
# d_cosim library of ngspice is built against 13
IVERILOG = Path("/usr/local/bin/iverilog")
VVP = Path("/usr/local/bin/vvp")
ICARUS_MAJOR = 13
DEFAULT_WIDTH = 5

SENTINEL = 0x5E4D0E4D
RESET_MODES = ("driven", "unknown", "floating")
# reset test at the default parameters and at a wider, shorter variant
RESET_VARIANTS = ({}, {"W": 6, "RESET_CODE": 5, "SETTLE": 1})


class BenchError(RuntimeError):
    pass


def check_icarus():
    for tool in (IVERILOG, VVP):
        if not (tool.is_file() and os.access(tool, os.X_OK)):
            raise BenchError(f"{tool} not found: the logic bench needs Icarus Verilog "
                             f"{ICARUS_MAJOR} there")
        result = subprocess.run([str(tool), "-V"], capture_output=True, text=True)
        first = (result.stdout or result.stderr).splitlines()[:1]
        match = re.search(r"version (\d+)\.", first[0]) if first else None
        if not match or int(match.group(1)) != ICARUS_MAJOR:
            seen = first[0] if first else "no version line"
            raise BenchError(f"{tool} is not Icarus Verilog {ICARUS_MAJOR} ({seen})")


def real_word(value):
    return struct.unpack(">Q", struct.pack(">d", value))[0]


def case_words(table):
    """The case file of one table: the table, the timeline and the model's searches."""
    if table.width < 2:
        raise BenchError("the testbench needs a code of two bits at least")
    width, settle, tau, vref = table.width, table.settle, table.tau, table.vref
    step = settle + trim.SYNC_STAGES
    mask = 2 ** width - 1

    def steps(start):
        return trim.search_steps(vref, table.target, settle, tau, width, start)

    def final(record):
        kept = [item.trial for item in record if item.kept]
        return kept[-1] if kept else 0

    # waits long enough that exp(-wait / tau) is exactly zero, so every search but the
    # restarted one starts from a settled tap
    settle_wait = max(10, math.ceil(750 * tau))
    restart_step = min(2, width - 1)
    restart_offset = step // 2
    load_offset = step // 2

    from_reset = steps(vref[2 ** (width - 1)])
    code = final(from_reset)
    load_idle = 0 if code != 0 else mask
    after_load = steps(vref[load_idle])
    before_restart = steps(vref[final(after_load)])
    interrupted = before_restart[restart_step]
    restarted = steps(trim.approach(interrupted.applied, vref[interrupted.trial],
                                    restart_offset, tau))
    before_load = steps(vref[final(restarted)])
    load_busy = mask ^ before_load[1].trial
    load_with_start = (load_busy + 1) & mask

    words = [real_word(table.target), real_word(tau)]
    words += [real_word(value) for value in vref]
    words += [settle_wait, restart_step * step + restart_offset, step + load_offset,
              load_idle, load_busy, load_with_start]
    for record in (from_reset, after_load, before_restart, restarted, before_load):
        words += [item.trial for item in record] + [final(record)]
    words.append(SENTINEL)
    return words, final(from_reset)


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=handle,
                                stderr=subprocess.STDOUT, text=True)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}")
    return text


def compile_bench(folder, top, sources, parameters, defines=()):
    output = folder / f"{top}.vvp"
    command = [IVERILOG, "-g2012", "-s", top, "-o", output]
    for name in defines:
        command += ["-D", name]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={value}"]
    run(command + list(sources), folder / f"{top}.compile.log", folder)
    return output


def counts(text, end, log):
    if end not in text.splitlines():
        raise BenchError(f"the run did not reach '{end}', see {log}")
    figures = {}
    for name in ("checks", "failures"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"'{name} = N' found {len(found)} times, see {log}")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise BenchError(f"no check was made, see {log}")
    return figures


def run_case(path, folder):
    table = trim.read_table(path)
    words, model_code = case_words(table)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "case.hex"
    data.write_text("".join(f"{word:016x}\n" for word in words))
    # tables at the design's settings run trim_ctrl at its own defaults
    if (table.width, table.settle) == (DEFAULT_WIDTH, trim.SETTLE):
        program = compile_bench(folder, "trim_ctrl_tb", (RTL, BENCH), {},
                                defines=["LOGIC_DEFAULTS"])
    else:
        parameters = {"W": table.width, "RESET_CODE": 2 ** (table.width - 1),
                      "SETTLE": table.settle}
        program = compile_bench(folder, "trim_ctrl_tb", (RTL, BENCH), parameters)
    log = folder / "run.log"
    text = run([VVP, "-n", program, f"+case={data}"], log, folder)
    return counts(text, "end of case", log), model_code


def run_reset(folder):
    totals = {"checks": 0, "failures": 0}
    for number, parameters in enumerate(RESET_VARIANTS):
        place = folder / f"reset_{number}"
        place.mkdir(parents=True, exist_ok=True)
        program = compile_bench(place, "trim_ctrl_reset_tb", (RTL, RESET_BENCH), parameters)
        for mode in RESET_MODES:
            log = place / f"{mode}.log"
            text = run([VVP, "-n", program, f"+inputs={mode}"], log, place)
            figures = counts(text, "end of reset test", log)
            for name in totals:
                totals[name] += figures[name]
            print(f"reset test {parameters or 'defaults'}, inputs {mode}: "
                  f"{figures['failures']} failures in {figures['checks']} checks",
                  file=sys.stderr)
    return totals


def main():
    check_icarus()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    paths = sorted(path for path in CASES.iterdir() if not path.name.startswith("."))
    if not paths:
        raise BenchError(f"no trim table in {CASES}")

    failures = 0
    checks = 0
    for path in paths:
        figures, code = run_case(path, folder / path.stem)
        failures += figures["failures"]
        checks += figures["checks"]
        print(f"{path.name}: model code {code}, {figures['failures']} failures in "
              f"{figures['checks']} checks", file=sys.stderr)

    reset = run_reset(folder)

    print(f"cases = {len(paths)}")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_failures = {reset['failures']}")
    print(f"reset_checks = {reset['checks']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
