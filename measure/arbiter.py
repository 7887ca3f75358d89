import os

from measure.waves import MeasureError, core_arrivals, final_rail, main, read_wrdata, report, run_dir

NEEDED = ["v(vgated)", "v(in_top)", "v(in_bottom)", "v(xcore.arbiter_clock)", "v(xcore.xshadow.shadow_clock)",
          "v(xcore.main)", "v(xcore.shadow)", "v(response_core)", "v(flag_core)", "v(done)"]


def decision(wave, when, rail):
    """1 or 0 at a full level, else the level as a share of the rail."""
    bit = wave.level(when, rail)
    return bit if bit is not None else wave.at(when) / rail


def measure(waves):
    rail = final_rail(waves, NEEDED)
    stop = waves["v(vgated)"].time[-1]

    arrival_top, arrival_bottom = core_arrivals(waves, rail)
    both = max(arrival_top, arrival_bottom)
    clock = waves["v(xcore.arbiter_clock)"].first_crossing(rail / 2, "rise", both)

    # The bench presets the samplers against the expected decision, so a response that never
    # left its preset level shows a run in which nothing was decided.
    response = waves["v(response_core)"]
    final = response.level(stop, rail)
    if final is None:
        raise MeasureError("response is not at a full level at the end of the run")
    preset = response.level(clock, rail)
    if preset is None:
        raise MeasureError("response is not at a full level at the arbiter clock")
    if preset == final:
        raise MeasureError(f"response never left its preset level {preset}")
    settled = response.settled(rail, clock, stop)
    shadow_clock = waves["v(xcore.xshadow.shadow_clock)"].first_crossing(rail / 2, "rise", clock)
    done = waves["v(done)"].first_crossing(rail / 2, "rise", clock)

    main_bit = decision(waves["v(xcore.main)"], stop, rail)
    shadow_bit = decision(waves["v(xcore.shadow)"], stop, rail)
    flag_bit = waves["v(flag_core)"].level(stop, rail)
    full = all(bit in (0, 1) for bit in (main_bit, shadow_bit, flag_bit))
    flag_error = 0 if full and flag_bit == (main_bit ^ shadow_bit) else 1

    return {
        "settle_ns": (settled - clock) * 1e9,
        "flag_errors": flag_error,
        "main": main_bit,
        "shadow": shadow_bit,
        "skew_measured_ps": (arrival_bottom - arrival_top) * 1e12,
        "shadow_delay_ps": (shadow_clock - clock) * 1e12,
        "done_margin_ns": (done - settled) * 1e9,
    }


def run():
    figures = measure(read_wrdata(os.path.join(run_dir(), "arbiter.txt")))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main(run)
