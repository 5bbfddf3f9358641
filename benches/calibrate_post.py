import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import calibration, phase, waveform  # noqa: E402

BITS = ("c4", "c3", "c2", "c1", "c0")
SETTLE = 2.0e-9
WINDOW = 1.0e-9
TRIAL_WINDOW = 1.5e-9
IREF = 100e-6


def main():
    data = phase.read_wrdata(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "calibrate.txt")
    time, vi, vq = data["time"], data["vi"], data["vq"]
    bits = [data[name] for name in BITS]
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = vdd / 2

    # the final code is at the dac when trial falls
    start = waveform.single_crossing(time, data["en"], half, "rising")
    trial_fall, final_time = calibration.search_end(time, data["ctrial"], bits, half, start)
    phase.report("cal_time_ns", (final_time - start) * 1e9)
    phase.report("final_code", calibration.code_at(time, bits, time[-1], half))

    # the decks end 0.2 ns after this window at the logic's fixed search time
    window = (final_time + SETTLE, final_time + SETTLE + WINDOW)
    if window[1] > time[-1]:
        sys.exit(f"the run ends {(window[1] - time[-1]) * 1e9:.2f} ns before the settled window")
    lead = phase.lead_deg(time, vi, vq, *window)
    phase.report("i_lead_deg", lead)
    phase.report("residual_error_deg", abs(lead - 90.0))
    phase.report("f_ghz", phase.frequency(time, vi, *window) / 1e9)
    phase.report("swing_mv", 1e3 * min(phase.amplitude(time, vi, *window),
                                       phase.amplitude(time, vq, *window)))
    phase.report("power_mw", 1e3 * calibration.power(time, data["isup"], data["iref"], vdd,
                                                     IREF, *window))

    # each comparison at a falling edge of the comparator's clock, with the comparator
    # input then and just before the next code reaches the dac
    dac = bits + [data["ctrial"]]
    for step, when in enumerate(calibration.comparisons(time, data["cclk"], half, start, final_time)):
        phase.report(f"step{step}_code", calibration.code_at(time, bits, when, half))
        phase.report(f"step{step}_filter_mv", 1e3 * waveform.sample_at(time, data["vf"], when))
        phase.report(f"step{step}_input_mv", 1e3 * waveform.sample_at(time, data["vs"], when))
        settled = calibration.next_change(time, dac, half, when)
        phase.report(f"step{step}_settled_mv", 1e3 * waveform.sample_at(time, data["vs"], settled))
        error = calibration.trial_error(time, vi, vq, when, TRIAL_WINDOW)
        if error is not None:
            phase.report(f"step{step}_error_deg", error)

if __name__ == "__main__":
    main()
