import numpy as np

from measure.margin import BUFFERS, STATES, loop_margin, return_ratio
from synthetic import write_raw

FREQUENCY = np.logspace(3, 10, 141)


def two_pole(gain, first_pole, second_pole, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def exact_margin(gain, first_pole, second_pole):
    # unity crossing on a fine grid
    frequency = np.logspace(3, 11, 400001)
    ratio = two_pole(gain, first_pole, second_pole, frequency)
    index = np.argmin(np.abs(np.abs(ratio) - 1))
    return 180 + np.degrees(np.angle(ratio[index]))


def injection_plots(ratio, suffix=""):
    # a very large current ratio makes the combined return ratio equal the voltage ratio
    one = np.ones_like(ratio)
    return [
        ("AC Analysis", [
            ("frequency", "frequency", FREQUENCY + 0j),
            (f"v(a{suffix})", "voltage", one),
            (f"v(b{suffix})", "voltage", -ratio),
        ]),
        ("AC Analysis", [
            ("frequency", "frequency", FREQUENCY + 0j),
            (f"i(va{suffix})", "current", one),
            (f"i(vb{suffix})", "current", -1e12 * one),
        ]),
    ]


def write_buffers(folder, second_poles, skip=()):
    for buffer in BUFFERS:
        for state in STATES:
            if (buffer, state) in skip:
                continue
            ratio = two_pole(100, 1e6, second_poles[(buffer, state)])
            write_raw(folder / f"buffer_stability_{buffer}_{state}.raw", injection_plots(ratio, f"_{buffer}"))


def poles(default=1e9, **changed):
    values = {(buffer, state): default for buffer in BUFFERS for state in STATES}
    for key, value in changed.items():
        buffer, state = key.split("_")
        values[(buffer, state)] = value
    return values


# known loops

def test_ngspice_loop_of_known_margin(ngspice):
    folder = ngspice("margin.sp")
    gain_db, margin = loop_margin(*return_ratio(folder / "margin.raw"))
    assert abs(gain_db - 40) < 0.01
    assert abs(margin - exact_margin(100, 1e6, 1e8)) < 0.5


def test_synthetic_loop_of_known_margin():
    for second_pole in (3e7, 1e8, 1e9):
        gain_db, margin = loop_margin(FREQUENCY, two_pole(100, 1e6, second_pole))
        assert abs(gain_db - 40) < 1e-3
        assert abs(margin - exact_margin(100, 1e6, second_pole)) < 0.5


def test_every_crossing_is_judged():
    # a peak that crosses unity three times: the worst crossing sets the margin
    ratio = two_pole(100, 1e6, 1e9) * (1 + 30 / (1 + 1j * (FREQUENCY / 3e8 - 3e8 / FREQUENCY) * 20))
    crossings = np.flatnonzero(np.diff(np.sign(np.abs(ratio) - 1)))
    assert len(crossings) >= 2
    _, margin = loop_margin(FREQUENCY, ratio)
    phases = 180 + np.degrees(np.unwrap(np.angle(ratio)))
    assert margin <= min(phases[index] for index in crossings) + 1


# the worst loop

def test_worst_margin_first_in_order(run_measure, tmp_path):
    write_buffers(tmp_path, poles(vicm_rest=3e7))
    code, figures, _ = run_measure("buffer_stability", tmp_path)
    assert code == 0
    assert figures["margin_deg"] == figures["vicm_rest_margin_deg"]
    assert abs(figures["margin_deg"] - exact_margin(100, 1e6, 3e7)) < 0.5
    assert figures["vlocm_precharge_margin_deg"] > figures["margin_deg"] + 20


def test_worst_margin_last_in_order(run_measure, tmp_path):
    write_buffers(tmp_path, poles(vlocm_precharge=3e7))
    code, figures, _ = run_measure("buffer_stability", tmp_path)
    assert code == 0
    assert figures["margin_deg"] == figures["vlocm_precharge_margin_deg"]
    assert figures["vicm_rest_margin_deg"] > figures["margin_deg"] + 20
    assert abs(figures["vrfcm_rest_gain_db"] - 40) < 1e-3


# nothing measured

def test_missing_file_gives_no_worst(run_measure, tmp_path):
    write_buffers(tmp_path, poles(), skip={("vrfcm", "precharge")})
    code, figures, error = run_measure("buffer_stability", tmp_path)
    assert code == 1
    assert "margin_deg" not in figures
    assert "vrfcm_precharge_margin_deg" not in figures
    assert "vicm_rest_margin_deg" in figures
    assert "vrfcm_precharge" in error


def test_garbled_file_gives_no_worst(run_measure, tmp_path):
    write_buffers(tmp_path, poles())
    path = tmp_path / "buffer_stability_vlocm_rest.raw"
    path.write_bytes(path.read_bytes()[:-100])
    code, figures, _ = run_measure("buffer_stability", tmp_path)
    assert code == 1
    assert "margin_deg" not in figures
    assert "vlocm_rest_margin_deg" not in figures


def test_one_plot_only_fails(run_measure, tmp_path):
    write_buffers(tmp_path, poles())
    path = tmp_path / "buffer_stability_vicm_rest.raw"
    write_raw(path, injection_plots(two_pole(100, 1e6, 1e9), "_vicm")[:1])
    code, figures, _ = run_measure("buffer_stability", tmp_path)
    assert code == 1
    assert "margin_deg" not in figures


def test_loop_without_crossover_gives_no_margin(run_measure, tmp_path):
    write_buffers(tmp_path, poles())
    write_raw(tmp_path / "buffer_stability_vicm_rest.raw", injection_plots(two_pole(0.5, 1e6, 1e9), "_vicm"))
    code, figures, error = run_measure("buffer_stability", tmp_path)
    assert code == 1
    assert "vicm_rest_margin_deg" not in figures
    assert "margin_deg" not in figures
    assert "no crossover" in error
