import os

from measure.icarus import check_tools, compile_bench, simulate, summary
from measure.waves import MeasureError, main, report, run_dir

SOURCES = ("benches/sequencer_bench.sv", "rtl/kazrace_seq.sv", "model/kazrace_model.sv")
CHIPS = ((1, 101), (2, 102), (3, 103))    # model chip and jitter seed of each run
RANDOM_CASES = 24
DIRECTED_SWEEPS = 14                      # the testbench's own cases, besides the random ones


def counts(text):
    """Failures and checked sweeps of one run."""
    values = summary(text, ("sweeps", "failures"))
    reported = sum(1 for line in text.splitlines() if line.startswith("failure at "))
    if reported != values["failures"]:
        raise MeasureError(f"{values['failures']} failures counted, {reported} reported")
    # A run that ends early or skips sweeps must not pass as clean.
    if values["failures"] == 0 and values["sweeps"] != DIRECTED_SWEEPS + RANDOM_CASES:
        raise MeasureError(f"{values['sweeps']} sweeps checked, expected {DIRECTED_SWEEPS + RANDOM_CASES}")
    return values["failures"], values["sweeps"]


def run():
    folder = run_dir()
    check_tools()
    program = os.path.join(folder, "sequencer_bench.vvp")
    compile_bench(SOURCES, program, os.path.join(folder, "compile.log"))
    failures, sweeps = 0, 0
    for chip, jitter_seed in CHIPS:
        text = simulate(program, [f"+chip={chip}", f"+jitter_seed={jitter_seed}", f"+random={RANDOM_CASES}",
                                  f"+challenge_seed={chip}"],
                        os.path.join(folder, f"chip_{chip}.log"))
        chip_failures, chip_sweeps = counts(text)
        failures += chip_failures
        sweeps += chip_sweeps
    report("sweeps", sweeps)
    report("failures", failures)


if __name__ == "__main__":
    main(run)
