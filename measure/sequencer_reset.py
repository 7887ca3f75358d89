import os

from measure.icarus import check_tools, compile_bench, simulate, summary
from measure.waves import MeasureError, main, report, run_dir

SOURCES = ("benches/sequencer_reset.sv", "rtl/kazrace_seq.sv")
CYCLES = 8
# six phases of CYCLES checks, and one right after reset is asserted in a sweep
CHECKS = 6 * CYCLES + 1


def unknown_outputs(text):
    values = summary(text, ("checks", "unknown_outputs"))
    if values["checks"] != CHECKS:
        raise MeasureError(f"{values['checks']} checks made, expected {CHECKS}")
    reported = sum(1 for line in text.splitlines() if line.startswith("unknown:"))
    if (reported > 0) != (values["unknown_outputs"] > 0):
        raise MeasureError(f"{values['unknown_outputs']} unknown outputs counted in {reported} reports")
    return values["unknown_outputs"]


def run():
    folder = run_dir()
    check_tools()
    program = os.path.join(folder, "sequencer_reset.vvp")
    compile_bench(SOURCES, program, os.path.join(folder, "compile.log"))
    text = simulate(program, [f"+cycles={CYCLES}"], os.path.join(folder, "sequencer_reset.log"))
    report("unknown_outputs", unknown_outputs(text))


if __name__ == "__main__":
    main(run)
