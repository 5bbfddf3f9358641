import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import phase, startup, waveform  # noqa: E402

F_BURST = 40e9
IDLE = (0.5e-9, 1.0e-9)
FINAL = 2e-9
QUADRATURE_DEG = 0.5
TAP_TIMES = (("tap_ma_0p5", 0.5e-9), ("tap_ma_1p0", 1.0e-9), ("tap_ma_1p5", 1.5e-9))
TAP_SPAN = 50e-12


def start_up(path):
    data = phase.read_wrdata(path)
    time, vi, vq = data["time"], data["vi"], data["vq"]
    edge = startup.enable_edge(time, data["en"])
    end = time[-1]
    t90 = startup.settle_time(time, vi, vq, edge, 0.9)
    lead = phase.lead_deg(time, vi, vq, end - FINAL, end)
    return data, edge, t90, lead


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    data, edge, t90, lead = start_up(folder / "startup_burst.txt")
    time, vi, vq = data["time"], data["vi"], data["vq"]

    # modes over the last two burst cycles before the enable edge
    wanted, unwanted = startup.modes(time, vi, vq, F_BURST, edge - 2 / F_BURST, edge)
    settled = startup.quadrature_time(time, vi, vq, edge, lead, QUADRATURE_DEG)

    phase.report("t90_ns", t90 * 1e9)
    phase.report("i_lead_deg", lead)
    phase.report("pretrim_error_deg", lead - 90.0)
    phase.report("quadrature_ns", settled * 1e9)
    phase.report("idle_mv", 1e3 * startup.idle_peak(time, vi, vq, *IDLE))
    phase.report("mode_wanted_mv", 1e3 * wanted)
    phase.report("mode_unwanted_mv", 1e3 * unwanted)
    # current into the i core through its coil's centre tap
    for name, delay in TAP_TIMES:
        middle = edge + delay
        phase.report(name, 1e3 * waveform.mean(time, data["itap_i"], middle - TAP_SPAN / 2,
                                                middle + TAP_SPAN / 2))

    # supply power of the two cores and of bias and dac over the final window
    vdd = waveform.number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD", positive=True)
    end = time[-1]
    cores = waveform.time_average(time, data["itap_i"] + data["itap_q"], end - FINAL, end)
    phase.report("core_mw", 1e3 * vdd * cores)
    phase.report("bias_dac_mw", 1e3 * vdd * waveform.time_average(time, data["ibias"], end - FINAL, end))


def split():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    _, _, t90, lead = start_up(folder / "startup_split.txt")
    phase.report("t90_split_ns", t90 * 1e9)
    phase.report("i_lead_split_deg", lead)


if __name__ == "__main__":
    if sys.argv[1:] == ["split"]:
        split()
    elif sys.argv[1:]:
        sys.exit(f"unknown argument {sys.argv[1:]}, only 'split'")
    else:
        main()
